# UGRA flow and tests
VENV = .venv
PYTHON ?= $(VENV)/bin/python
UGRA = PYTHONPATH=src $(PYTHON) -m ugra
FIT = --method lowrank --rank 3
FIT_SAMPLES_inv1 = 28
FIT_SAMPLES_nand2 = 40
FIT_SAMPLES_dfxtp = 80
SEED = 11

# The CI sample's cells stand in one file, and the release holds every built cell
SAMPLE_CELLS = lib/ugra_ci.cells
SAMPLE := $(shell sed -e 's/\#.*//' $(SAMPLE_CELLS))
RELEASE = inv1 nand2 dfxtp
CELLS = $(SAMPLE)

# A flip-flop's release fits its whole grid and is judged at both ends and the middle of its table,
# while the sample judges the middle alone; a combinational cell's runs are the same in both
FULL = dfxtp

SAMPLE_LIB = build/lib/ugra_ci.lib
RELEASE_LIB = build/lib/ugra_tt.lib

# The release names the commit that its run started from
COMMIT = $(shell git rev-parse HEAD)

.PHONY: run test steps setup pytest cells cells-check char char-sample mc fit screen checks lib lib-checks check-known \
	check-exposure screen-kept constraints pytest-start pytest-rest pytest-wait mc-full fit-full checks-full release release-checks libraries check-release signoff \
	signoff-release pending bench

# The flip-flop's Monte Carlo and fits vary the kept parameters, so the screen runs before them.
# A library is written only after the checks that it needs have passed.
TEST_STEPS = pending pytest-start pytest-rest cells-check char-sample screen-kept mc fit checks constraints lib \
	lib-checks signoff signoff-release pytest-wait
RUN_STEPS = cells char screen mc fit checks constraints lib lib-checks mc-full fit-full checks-full release release-checks \
	libraries check-release signoff-release

# A release must name a commit that holds every file of its run
run: setup
	@test -z "$$(git status --porcelain)" || { git status --short; \
	    echo "run: the tree differs from its commit; commit first, because the release names it"; exit 1; }
	@$(MAKE) --no-print-directory steps LABEL=run STEPS="$(RUN_STEPS)" CELLS="$(RELEASE)" PYTHON=$(PYTHON) \
	    COMMIT=$(COMMIT)

test: setup
	@$(MAKE) --no-print-directory steps LABEL=test STEPS="$(TEST_STEPS)" PYTHON=$(PYTHON)

steps:
	@for step in $(STEPS); do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$step || exit 1; \
	    echo "$(LABEL): step $$step took $$(( $$(date +%s) - start )) s"; \
	done

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# Run the slowest test files in a second process, because most tests drive one ngspice session at a time.
# test_tools.py stays in the first, because its Ctrl-C test needs the SIGINT that a background job loses.
PYTEST_APART = tests/test_sequential.py tests/test_exposure.py tests/test_pulse.py tests/test_paths.py tests/test_cli.py \
	tests/test_constraint_search.py tests/test_flop_tables.py tests/test_flow.py tests/test_capacitance.py \
	tests/test_derived_models.py tests/test_seqmap.py tests/test_pocv.py tests/test_liberty.py \
	tests/test_between_points.py

pytest:
	@rm -rf build/pytest && mkdir -p build/pytest
	@PYTHONPATH=src $(PYTHON) -m pytest -q -p no:cacheprovider --basetemp=build/pytest/apart $(PYTEST_APART) \
	    > build/pytest/apart.txt 2>&1 & apart=$$!; \
	echo "pytest: $(PYTEST_APART) run in a second process"; \
	PYTHONPATH=src $(PYTHON) -m pytest -q tests $(PYTEST_APART:%=--ignore=%); rest=$$?; \
	wait $$apart; apart_status=$$?; \
	echo "pytest: the second process:"; cat build/pytest/apart.txt; \
	test $$rest -eq 0 && test $$apart_status -eq 0

# CI runs the second process in the background beside the flow, whose steps leave a core idle at times,
# and collects it at the end; a background run that ends without its status fails
pytest-start:
	@rm -rf build/pytest && mkdir -p build/pytest
	@(PYTHONPATH=src $(PYTHON) -m pytest -q -p no:cacheprovider --basetemp=build/pytest/apart $(PYTEST_APART) \
	    > build/pytest/apart.txt 2>&1; echo $$? > build/pytest/apart.status) > /dev/null 2>&1 & \
	echo $$! > build/pytest/apart.pid
	@echo "pytest-start: $(PYTEST_APART) run in the background"

pytest-rest:
	PYTHONPATH=src $(PYTHON) -m pytest -q -p no:cacheprovider tests $(PYTEST_APART:%=--ignore=%)

pytest-wait:
	@test -f build/pytest/apart.pid || { echo "pytest-wait: no background pytest was started"; exit 1; }
	@while [ ! -f build/pytest/apart.status ] && kill -0 $$(cat build/pytest/apart.pid) 2>/dev/null; do sleep 5; done
	@echo "pytest-wait: the background process:"; cat build/pytest/apart.txt
	@test -s build/pytest/apart.status || { echo "pytest-wait: the background pytest ended without a status"; exit 1; }
	@test "$$(cat build/pytest/apart.status)" -eq 0

cells:
	$(UGRA) cells build

cells-check:
	rm -rf build/cells
	$(UGRA) cells build --out build/cells
	for file in build/cells/*.sp; do cmp "$$file" "tests/cases/$${file##*/}" || exit 1; done
	@echo "cells: the committed netlists equal a fresh build"

char:
	$(UGRA) char $(CELLS)

# CI searches setup, hold and pulse width on the grids of the committed sample, which `make run` refines
char-sample:
	$(UGRA) char $(CELLS) --search-grids lib/ugra_ci.lib

mc:
	$(foreach cell,$(CELLS),$(UGRA) mc $(cell) --samples 200 --seed $(SEED) &&) true
	$(foreach cell,$(CELLS),$(UGRA) mc $(cell) --samples 200 --seed $(SEED) --variation local &&) true

fit:
	$(foreach cell,$(CELLS),$(UGRA) fit $(cell) $(FIT) --samples $(FIT_SAMPLES_$(cell)) &&) true

# The report and kept lists must come out as committed, because the screen has fixed seeds and counts
screen:
	$(UGRA) screen dfxtp CLK Q --budget 60 --seed $(SEED) --report build/reports/screen_dfxtp.md
	cmp build/reports/screen_dfxtp.md reports/screen_dfxtp.md
	cmp build/reports/screen_dfxtp.json reports/screen_dfxtp.json
	@echo "screen: the committed report and kept lists equal a fresh run"
	$(UGRA) check screen dfxtp

# CI takes the committed kept lists, which `make run` makes again and checks against one-factor runs
screen-kept:
	$(UGRA) screen dfxtp CLK Q --budget 60 --seed $(SEED) --kept reports/screen_dfxtp.json

checks: check-known check-exposure
	$(UGRA) check pulse dfxtp
	$(foreach cell,$(CELLS),$(UGRA) check heldout $(cell) --method lowrank &&) true
	$(foreach cell,$(CELLS),$(UGRA) check sigma $(cell) --method lowrank --seed $(SEED) --variation total &&) true
	$(foreach cell,$(CELLS),$(UGRA) check sigma $(cell) --method lowrank --seed $(SEED) --variation local &&) true

# Setup and hold of the flip-flop at the middle of their grid: surfaces, then the paired reference
constraints:
	$(UGRA) constraints fit dfxtp
	$(UGRA) check constraints dfxtp --seed $(SEED)

lib:
	$(UGRA) lib --method lowrank --out $(SAMPLE_LIB) --cells-from $(SAMPLE_CELLS)

lib-checks:
	$(foreach cell,$(SAMPLE),$(UGRA) check libsigma $(cell) --lib $(SAMPLE_LIB) --method lowrank --seed $(SEED) &&) true
	$(UGRA) check capacitance inv1
	$(UGRA) check capacitance dfxtp
	$(UGRA) check paths --lib $(SAMPLE_LIB)
	$(UGRA) check seqmap --lib $(SAMPLE_LIB)
	$(UGRA) check pocv --lib $(SAMPLE_LIB)
	$(UGRA) check kitmedian --lib $(SAMPLE_LIB)

check-known:
	$(UGRA) check known

check-exposure:
	$(UGRA) check exposure inv1 --samples 200 --seed $(SEED)
	$(UGRA) check exposure dfxtp --samples 200 --seed $(SEED)

# The release's own runs, fits and checks
mc-full:
	$(foreach cell,$(FULL),$(UGRA) mc $(cell) --samples 200 --seed $(SEED) --full &&) true
	$(foreach cell,$(FULL),$(UGRA) mc $(cell) --samples 200 --seed $(SEED) --variation local --full &&) true

fit-full:
	$(foreach cell,$(FULL),$(UGRA) fit $(cell) $(FIT) --samples $(FIT_SAMPLES_$(cell)) --full &&) true

checks-full:
	$(foreach cell,$(FULL),$(UGRA) check heldout $(cell) --method lowrank --full &&) true
	$(foreach cell,$(FULL),$(UGRA) check sigma $(cell) --method lowrank --seed $(SEED) --variation total --full &&) true
	$(foreach cell,$(FULL),$(UGRA) check sigma $(cell) --method lowrank --seed $(SEED) --variation local --full &&) true

# The release's header names the commit and the SHA-256 of the sample that this run wrote
release:
	$(UGRA) lib --method lowrank --out $(RELEASE_LIB) --cells $(subst $(eval) ,$(comma),$(RELEASE)) --full \
	    --sample $(SAMPLE_LIB) --commit $(COMMIT)

release-checks:
	$(foreach cell,$(RELEASE),$(UGRA) check libsigma $(cell) --lib $(RELEASE_LIB) --method lowrank --seed $(SEED) --full &&) true
	$(UGRA) check paths --lib $(RELEASE_LIB)
	$(UGRA) check seqmap --lib $(RELEASE_LIB)
	$(UGRA) check pocv --lib $(RELEASE_LIB)
	$(UGRA) check kitmedian --lib $(RELEASE_LIB)

# Copy both libraries into lib/, to be committed together
libraries:
	cp $(SAMPLE_LIB) lib/ugra_ci.lib
	cp $(RELEASE_LIB) lib/ugra_tt.lib
	@echo "libraries: lib/ugra_ci.lib and lib/ugra_tt.lib written by this run"

check-release:
	$(UGRA) check release --lib lib/ugra_tt.lib --sample lib/ugra_ci.lib

signoff:
	signoff run signoff/ugra_ci.toml

signoff-release:
	signoff run signoff/ugra.toml

pending:
	$(UGRA) pending signoff/pending

bench:
	$(UGRA) bench $(CELLS)

comma := ,
