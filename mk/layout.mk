# DRAWN CORE
LAYOUT_CIRCUITS := $(filter-out circuits/tauna.spice,$(wildcard circuits/*.spice))

.PHONY: layout

layout: build/layout/tauna_core.gds

build/layout/tauna_core.gds: scripts/draw_core.py $(LAYOUT_CIRCUITS)
	$(PYTHON) scripts/draw_core.py --circuits circuits --out $@

doc/layout.png: scripts/plot_layout.py build/layout/tauna_core.gds
	$(PYTHON) scripts/plot_layout.py --gds build/layout/tauna_core.gds --out $@
