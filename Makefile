# ---------------------------------------------------------------------------
# Makefile  Set-up, characterisation, merge, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3.11
VENV    := .venv
PY      := $(VENV)/bin/python
LUTRA   := bin/lutra
CORNER  ?= typ_1p20V_25C
CELLS   ?= sg13g2_dfrbp_1
BUILT   := typ_1p20V_25C slow_1p08V_125C
ifndef PDK_ROOT
$(error PDK_ROOT must point at the folder that holds ihp-sg13g2)
endif
export PDK      := ihp-sg13g2

.PHONY: all venv corners characterise merge lib rewrite bench sample extract-sample unseen classes \
	report report-check paths study unit signoff pending test clean

all: characterise merge
	@echo "per-cell files: lib/$(CORNER)/"
	@echo "merged library: build/lib/$(CORNER)/lutra_$(CORNER).lib"

# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------
# dependencies only; bin/lutra puts its own clone first on the module path,
# so a copy of the project never imports another copy's sources
venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q $$($(PY) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(p["dependencies"] + p["optional-dependencies"]["test"]))')
	touch $@

# ---------------------------------------------------------------------------
# Characterisation
# ---------------------------------------------------------------------------
corners: venv
	$(LUTRA) corners

characterise: venv
	$(LUTRA) characterise $(CELLS) --corner $(CORNER)

merge: venv
	$(LUTRA) lib merge --corner $(CORNER)

# every built corner
lib: venv
	@for corner in $(BUILT); do $(LUTRA) lib merge --corner $$corner || exit 1; done

# each per-cell file of a corner written again from its own values
rewrite: venv
	@for corner in $(BUILT); do $(LUTRA) rewrite --corner $$corner || exit 1; done

# parse time of the kit's Liberty files, 10 s at most each
bench: venv
	$(LUTRA) lib parse --limit 10 $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/*.lib

# the CI sample of every built corner
sample: venv
	@for corner in $(BUILT); do $(LUTRA) sample --corner $$corner || exit 1; done

extract-sample: venv
	@for corner in $(BUILT); do $(LUTRA) extract-sample --corner $$corner || exit 1; done

# ---------------------------------------------------------------------------
# Accuracy gates, reports and the grid study
# ---------------------------------------------------------------------------
unseen: venv
	@for corner in $(BUILT); do $(LUTRA) check unseen --corner $$corner || exit 1; done

# reads the reference CSV of the last signoff run
classes: venv
	@for corner in $(BUILT); do $(LUTRA) check classes --corner $$corner || exit 1; done

report: venv
	@for corner in $(BUILT); do $(LUTRA) report --corner $$corner || exit 1; done

# committed reports equal the ones written from this run's reference CSV
report-check: venv
	@for corner in $(BUILT); do \
	  $(LUTRA) report --corner $$corner --out build/report-check/$$corner || exit 1; \
	  for made in build/report-check/$$corner/*.md; do \
	    diff -u reports/$$corner/$$(basename $$made) $$made || \
	      { echo "reports/$$corner is stale: run make report and commit it"; exit 1; }; \
	  done; \
	done

# timed paths of every built corner against ngspice; the committed short
# reports must equal the ones this run writes
paths: venv
	@for corner in $(BUILT); do \
	  $(LUTRA) paths --corner $$corner --out build/paths || exit 1; \
	  diff -u reports/timed_paths.$$corner.txt build/paths/timed_paths.$$corner.txt || \
	    { echo "reports/timed_paths.$$corner.txt is stale: run bin/lutra paths --corner $$corner --out reports and commit it"; exit 1; }; \
	done

# outside CI: every midpoint of the committed tables, STUDY names the run and
# GROUP the tables (constraint, pulse or delay)
GROUP ?= constraint
study: venv
	$(LUTRA) study sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --corner $(CORNER) --name $(STUDY) --group $(GROUP)

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
unit: venv
	$(PY) -m pytest -q tests

signoff: venv
	signoff run signoff/lutra.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# each stage prints its wall time, the corner stages one line a corner;
# signoff fails the target on FAIL or ERROR
test: venv
	@set -e; \
	stage() { start=$$(date +%s); "$$@"; echo "stage $$*: $$(( $$(date +%s) - start )) s" | tee -a build/stages.txt; }; \
	mkdir -p build; : > build/stages.txt; \
	stage $(MAKE) --no-print-directory unit; \
	for corner in $(BUILT); do stage $(MAKE) --no-print-directory sample BUILT=$$corner; done; \
	stage $(MAKE) --no-print-directory lib; \
	for corner in $(BUILT); do stage $(MAKE) --no-print-directory paths BUILT=$$corner; done; \
	for corner in $(BUILT); do stage $(MAKE) --no-print-directory unseen BUILT=$$corner; done; \
	stage $(MAKE) --no-print-directory signoff; \
	for corner in $(BUILT); do stage $(MAKE) --no-print-directory classes BUILT=$$corner; done; \
	for corner in $(BUILT); do stage $(MAKE) --no-print-directory report-check BUILT=$$corner; done; \
	$(MAKE) --no-print-directory pending

clean:
	rm -rf build
