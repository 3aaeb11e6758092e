# DRAWN CORE
LAYOUT_CIRCUITS := $(filter-out circuits/tauna.spice circuits/protection.spice,$(wildcard circuits/*.spice))

.PHONY: layout

layout: build/layout/tauna_core.gds

build/layout/tauna_core.gds: scripts/draw_core.py $(LAYOUT_CIRCUITS)
	$(PYTHON) scripts/draw_core.py --circuits circuits --out $@

doc/layout.png: scripts/plot_layout.py build/layout/tauna_core.gds
	$(PYTHON) scripts/plot_layout.py --gds build/layout/tauna_core.gds --out $@

# PROTECTION
# Magic cannot extract the kit's ESD diodes, so the block's netlist comes from KLayout-PEX instead.
# The kit's KLayout LVS deck finds the devices and the 2.5D engine the wiring capacitance.
# KLayout-PEX needs Python 3.12 or later, so it has a virtual environment of its own.
KPEX_PYTHON ?= python3.13
KPEX := build/kpex/bin/kpex

layout: build/layout/protection.gds build/pex/protection.spice

$(KPEX):
	rm -rf build/kpex
	$(KPEX_PYTHON) -m venv build/kpex
	build/kpex/bin/pip install --quiet --disable-pip-version-check klayout-pex==0.11.1

build/layout/protection.gds: scripts/draw_protection.py scripts/draw_core.py circuits/protection.spice
	$(PYTHON) scripts/draw_protection.py --schematic circuits/protection.spice --out $@

build/pex/protection.spice: build/layout/protection.gds circuits/protection.spice | $(KPEX)
	rm -rf build/pex/protection $@
	mkdir -p build/pex
	$(KPEX) extract --pdk ihp-sg13g2 --threads 1 --gds $< --cell protection --schematic circuits/protection.spice \
	  --2.5D --out-dir build/pex/protection --out-netlist $@ > build/pex/protection.log 2>&1 || { cat build/pex/protection.log; exit 1; }

# RAIL CLAMP
layout: build/layout/clamp.gds

build/layout/clamp.gds: scripts/draw_clamp.py scripts/draw_core.py circuits/clamp.spice
	$(PYTHON) scripts/draw_clamp.py --schematic circuits/clamp.spice --out $@
