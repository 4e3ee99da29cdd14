# ----------------------------------------------------------------------------
# Makefile   Tests, sign-off and characterisation runs
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function transfer ota_ac noise dac dacconv cmrr cmrr_span loop idle startup pins cmstep trim margins

.PHONY: check test signoff table pair-char cmrr-record

# ---------------------------------------------------------------- CI

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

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

# 300 mismatch samples of the trimmed part's CMRR at tt, on two cores
cmrr-record:
	$(SIGNOFF) sim signoff/recalsense.toml cmrr --corner tt --samples 300 -j 2 --out build/cmrr-record
	@cat build/cmrr-record/spec/table.md
