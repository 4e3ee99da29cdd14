# ----------------------------------------------------------------------------
# Makefile   Tests, sign-off and characterisation runs
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function transfer ota_ac noise dac dacconv cmrr cmrr_span loop idle startup pins cmstep trim margins

.PHONY: check test layout layout-picture signoff table pair-char crossings mismatch

# ---------------------------------------------------------------- CI

check: test layout signoff

test:
	$(PYTHON) -m pytest -q tests

# The core's GDS, from the Magic script; neither it nor the .mag is committed
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/build.tcl \
	  < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep '^core ' build/layout/magic.log
	@test -s build/layout/recalsense_core.gds

# The picture in the README, generated from the GDS by KLayout
layout-picture: layout
	$(PYTHON_EXE) layout/render.py build/layout/recalsense_core.gds doc/figures/recalsense_core.png

# SIGNOFF OPEN (pending rows only) exits 0, FAIL and ERROR do not.
signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# ---------------------------------------------------------------- design

# Every bench at the typical corner; the table lands in build/table/spec/table.md
table:
	$(SIGNOFF) sim signoff/recalsense.toml $(BENCHES) --corner tt --out build/table
	@cat build/table/spec/table.md

pair-char:
	$(PYTHON) bench/pair_char.py

# ---------------------------------------------------------------- long runs

CROSSINGS       := ss_cold_lv_rclow,ff_hot_lv_rchigh,ff_cold_hv,ss_hot_hv
CROSSING_BENCHES := startup ota_ac loop cmstep transfer cmrr_span dac dacconv margins
JOBS            ?= 7

# The shortest bench of each block at the crossings of the ranges
crossings:
	$(SIGNOFF) sim signoff/crossings/recalsense_crossings.toml $(CROSSING_BENCHES) \
	  --corner $(CROSSINGS) -j $(JOBS) --out build/crossings
	@cat build/crossings/spec/table.md

# 300 mismatch samples of the trim, CMRR and DAC rows at tt, 40 minutes on 7 cores
mismatch:
	$(SIGNOFF) sim signoff/recalsense.toml trim cmrr dac --corner tt --samples 300 -j $(JOBS) --out build/mismatch
	$(PYTHON) bench/mismatch_summary.py build/mismatch/spec/values.csv
