SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam noise stability model model_small_signal power function function_open monitor isolation loading injection loopback \
	hbm_vdd powerup

.DEFAULT_GOAL := all

include mk/decoder.mk
include mk/layout.mk

.PHONY: all deps netlists gmid typical calibrate crossings check test layout-rules signoff datasheet logic flow iip3 iip3-fit \
	iip3-transistors hbm protection-cost clean

all: deps netlists layout gmid typical

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest gdstk klayout matplotlib

netlists: build/mode_decoder.spice build/tauna.osdi

build/tauna.osdi: models/tauna.va
	mkdir -p build
	openvaf $< -o $@

# Two-tone IIP3 at tt, outside CI: of the model fitted on the extracted core, and of that
# extracted core's transistors themselves (the netlist and header the model bench used)
iip3-fit: netlists layout
	signoff sim signoff/tauna.toml model --corner tt --samples 0 --out build/iip3/fit

iip3: iip3-fit
	$(PYTHON) scripts/iip3.py --card build/iip3/fit/spec/model/tt/tauna_fit.model --out build/iip3/model

iip3-transistors: iip3-fit
	$(PYTHON) scripts/iip3.py --transistors build/iip3/fit/spec/model/tt --out build/iip3/transistors

gmid: build/gmid/sg13_lv_nmos_tt.csv

build/gmid/sg13_lv_nmos_tt.csv: scripts/gmid_sweep.py
	$(PYTHON) scripts/gmid_sweep.py --out $@

# Every bench of the whole IP at the typical corner, side by side, then the results table
# The longest benches start first, so the table takes about as long as the longest of them.
# The benches keep going past a failure, so that every failing bench prints its log.
TYPICAL_JOBS ?= $(shell nproc)
TYPICAL_ORDER := loopback model $(filter-out loopback model,$(BENCHES))
TYPICAL_BENCHES := $(addprefix typical-,$(TYPICAL_ORDER))

.PHONY: $(TYPICAL_BENCHES)

typical: netlists layout
	@$(MAKE) --no-print-directory --keep-going -Otarget \
	  $(if $(findstring jobserver,$(MAKEFLAGS)),,-j$(TYPICAL_JOBS)) $(TYPICAL_BENCHES)
	@echo; echo "Rows at tt, schematic:"
	@head -n 2 build/typical/sparam/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/typical/$$bench/spec/table.md; done

# One bench at tt; its whole log is printed when it fails
$(TYPICAL_BENCHES): typical-%: netlists layout
	@mkdir -p build/typical
	@signoff sim signoff/tauna.toml $* --corner tt --samples 0 --out build/typical/$* > build/typical.$*.log 2>&1 \
	  || { cat build/typical.$*.log; exit 1; }
	@head -n 1 build/typical.$*.log

# K from the loopback bench at tt, written to tauna/calibration.toml with the run that made it
# The loopback row may miss until K is re-derived, so signoff's exit status is left aside here.
# derive_k.py refuses a log that lacks any of its four readings, so a crashed run still fails.
calibrate: netlists layout
	rm -rf build/calibrate
	-signoff sim signoff/tauna.toml loopback --corner tt --samples 0 --out build/calibrate
	$(PYTHON) scripts/derive_k.py --run "signoff sim signoff/tauna.toml loopback --corner tt --samples 0 ($$(git rev-parse --short HEAD))" \
	  build/calibrate/spec/loopback/tt/run.log

# Datasheet table and curves from the last whole run of signoff/tauna.toml; RUN names it
datasheet:
	@test -n "$(RUN)" || { echo "make datasheet RUN='the run that made build/signoff/tauna'"; exit 1; }
	$(PYTHON) scripts/datasheet.py --spec build/signoff/tauna/spec --run "$(RUN)"

# The decoder's self-checking testbench on the RTL and on the Yosys netlist
logic: netlists
	$(PYTHON) -m tauna.logic_bench

# The decoder placed and routed by the stock OpenROAD flow, timed at the slow and fast corners
flow:
	$(PYTHON) -m tauna.flow_bench

test:
	$(PYTHON) -m pytest -q tests

# Our own measurement of LU.b and the wide-metal spacing on the drawn layouts
layout-rules: layout
	$(PYTHON) -m tauna.layout_rules build/layout/tauna_core.gds
	$(PYTHON) -m tauna.layout_rules build/layout/protection.gds
	$(PYTHON) -m tauna.layout_rules build/layout/clamp.gds

# The configurations run side by side, so the drawn core's DRC and LVS fill cores that the
# whole IP's last simulations leave idle; each log is printed whole as its run ends.
signoff: netlists layout
	@mkdir -p build; declare -A logs; status=0; \
	for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  signoff run $$config > $$log 2>&1 & logs[$$!]=$$log; \
	done; \
	while [ $${#logs[@]} -gt 0 ]; do \
	  wait -n -p ended; rc=$$?; [ $$rc -eq 0 ] || status=1; \
	  cat $${logs[$$ended]}; echo; unset "logs[$$ended]"; \
	done; \
	echo "Open items (signoff/pending):"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi; exit $$status

check: deps netlists layout test layout-rules signoff

clean:
	rm -rf build

# Noise figure at 4 GHz and tt with and without the protection, outside CI. The stage without it
# is a copy of the tree whose top level joins each pad straight to the core.
protection-cost: netlists layout
	rm -rf build/noprotection && mkdir -p build/noprotection
	git ls-files | rsync -a --files-from=- . build/noprotection/
	sed -i -e '/^xesd /,/^+ vdet_core/d' -e '/^xclamp /d' -e 's/rfin_tap/rfin/; s/rfout_tap/rfout/' \
	  -e 's/\b\(iref\|tin\|vdet\|imon\|tm0\|tm1\)_core\b/\1/g' build/noprotection/circuits/tauna.spice
	! grep -nE '\b(xesd|xclamp|rfin_tap|rfout_tap|(iref|tin|vdet|imon|tm0|tm1)_core)\b' build/noprotection/circuits/tauna.spice
	$(MAKE) -C build/noprotection --no-print-directory netlists layout > build/noprotection.build.log 2>&1 \
	  || { cat build/noprotection.build.log; exit 1; }
	signoff sim signoff/tauna.toml noise --corner tt --samples 0 --out build/protection-cost/with > build/protection-cost.with.log 2>&1
	cd build/noprotection && signoff sim signoff/tauna.toml noise --corner tt --samples 0 --out ../protection-cost/without \
	  > ../protection-cost.without.log 2>&1
	@$(PYTHON) -c "import re, sys; \
	  read = lambda path: float(re.search(r'^nf_4ghz_db\s*=\s*(\S+)', open(path).read(), re.M).group(1)); \
	  with_, without = read('build/protection-cost/with/spec/noise/tt/run.log'), read('build/protection-cost/without/spec/noise/tt/run.log'); \
	  print(f'nf_4ghz_db with the protection {with_:.4f}, without {without:.4f}, cost {with_ - without:.4f} dB')"

# Every bench at the crossing corners, once, outside CI (doc/crossings.rst); make -j4 runs the corners together
CROSSINGS := x_ss_cold_hv x_ff_hot_lv x_ss_hot_bcs x_ff_cold_wcs
crossings: $(addprefix crossing-,$(CROSSINGS))

crossing-%: netlists layout
	@mkdir -p build/crossings
	@for bench in $(BENCHES); do \
	  signoff sim signoff/crossings/tauna_crossings.toml $$bench --corner $* --samples 0 \
	    --out build/crossings/$*/$$bench > build/crossings/$*.$$bench.log 2>&1; \
	  grep -v '^Not a sign-off' build/crossings/$*.$$bench.log; \
	done

# HBM zaps outside CI, where their rows run at tt: every zap at every corner (make -j4 hbm), the
# vdd zap and all 28 pin zaps at one corner (make hbm-ss_cold), or one pin zap
# (make zap-rfin-pos-vss, CORNER=ss_hot for another corner than tt)
CORNER ?= tt
HBM_CORNERS := tt ss_hot ss_cold ff_cold
HBM_PINS := rfin rfout tin tm0 iref vdet imon
HBM_PIN_rfin := 1
HBM_PIN_rfout := 2
HBM_PIN_tin := 3
HBM_PIN_tm0 := 4
HBM_PIN_iref := 5
HBM_PIN_vdet := 6
HBM_PIN_imon := 7
HBM_ZAPS := $(foreach pin,$(HBM_PINS),$(foreach sign,pos neg,$(foreach against,vss vdd,zap-$(pin)-$(sign)-$(against))))

.PHONY: $(addprefix hbm-,$(HBM_CORNERS)) $(HBM_ZAPS)

hbm: $(addprefix hbm-,$(HBM_CORNERS))

$(addprefix hbm-,$(HBM_CORNERS)): hbm-%: netlists
	@mkdir -p build/hbm
	@signoff sim signoff/tauna.toml hbm_vdd hbm --corner $* --samples 0 --out build/hbm/$* > build/hbm/$*.log 2>&1; \
	  grep -v '^Not a sign-off' build/hbm/$*.log | grep '^row'

$(HBM_ZAPS): zap-%: netlists
	signoff sim signoff/tauna.toml hbm --corner $(CORNER) --samples 0 \
	  --at pin=$(HBM_PIN_$(word 1,$(subst -, ,$*))) \
	  --at polarity=$(if $(filter pos,$(word 2,$(subst -, ,$*))),1,-1) \
	  --at against_vdd=$(if $(filter vdd,$(word 3,$(subst -, ,$*))),1,0) \
	  --out build/hbm/$(CORNER)/$*
