# UGRA flow and tests
VENV = .venv
PYTHON ?= $(VENV)/bin/python
UGRA = PYTHONPATH=src $(PYTHON) -m ugra
LIB = build/lib/ugra_tt.lib
CELLS = inv1 nand2 dfxtp
FIT = --method lowrank --rank 3
FIT_SAMPLES_inv1 = 28
FIT_SAMPLES_nand2 = 40
FIT_SAMPLES_dfxtp = 80
SEED = 11

.PHONY: run test setup pytest cells cells-check char mc fit screen checks lib lib-checks check-known check-exposure signoff pending bench

# The library is written only after the checks that it needs have passed
run: setup
	$(MAKE) --no-print-directory cells char screen mc fit checks lib lib-checks

# The flip-flop's Monte Carlo and fits vary the kept parameters, so the screen runs before them
STEPS = pending pytest cells-check char screen mc fit checks lib lib-checks signoff

test: setup
	@for step in $(STEPS); do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$step PYTHON=$(PYTHON) || exit 1; \
	    echo "test: step $$step took $$(( $$(date +%s) - start )) s"; \
	done

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

pytest:
	PYTHONPATH=src $(PYTHON) -m pytest -q tests

cells:
	$(UGRA) cells build

cells-check:
	rm -rf build/cells
	$(UGRA) cells build --out build/cells
	for file in build/cells/*.sp; do cmp "$$file" "tests/cases/$${file##*/}" || exit 1; done
	@echo "cells: the committed netlists equal a fresh build"

char:
	$(UGRA) char $(CELLS)

mc:
	$(foreach cell,$(CELLS),$(UGRA) mc $(cell) --samples 200 --seed $(SEED) &&) true
	$(foreach cell,$(CELLS),$(UGRA) mc $(cell) --samples 200 --seed $(SEED) --variation local &&) true

fit:
	$(foreach cell,$(CELLS),$(UGRA) fit $(cell) $(FIT) --samples $(FIT_SAMPLES_$(cell)) &&) true

# The report must come out as committed, because the screen has fixed seeds and counts
screen:
	$(UGRA) screen dfxtp CLK Q --budget 60 --seed $(SEED) --report build/reports/screen_dfxtp.md
	cmp build/reports/screen_dfxtp.md reports/screen_dfxtp.md
	@echo "screen: the committed report equals a fresh run"
	$(UGRA) check screen dfxtp

checks: check-known check-exposure
	$(UGRA) check pulse dfxtp
	$(foreach cell,$(CELLS),$(UGRA) check heldout $(cell) --method lowrank &&) true
	$(foreach cell,$(CELLS),$(UGRA) check sigma $(cell) --method lowrank --seed $(SEED) --variation total &&) true
	$(foreach cell,$(CELLS),$(UGRA) check sigma $(cell) --method lowrank --seed $(SEED) --variation local &&) true

lib:
	$(UGRA) lib --method lowrank --out $(LIB) --cells $(subst $(eval) ,$(comma),$(CELLS))

lib-checks:
	$(foreach cell,$(CELLS),$(UGRA) check libsigma $(cell) --lib $(LIB) --method lowrank --seed $(SEED) &&) true
	$(UGRA) check capacitance inv1
	$(UGRA) check capacitance dfxtp
	$(UGRA) check paths --lib $(LIB)
	$(UGRA) check seqmap --lib $(LIB)
	$(UGRA) check pocv --lib $(LIB)

check-known:
	$(UGRA) check known

check-exposure:
	$(UGRA) check exposure inv1 --samples 200 --seed $(SEED)
	$(UGRA) check exposure dfxtp --samples 200 --seed $(SEED)

signoff:
	signoff run signoff/ugra.toml

pending:
	$(UGRA) pending signoff/pending

bench:
	$(UGRA) bench $(CELLS) dfxtp

comma := ,
