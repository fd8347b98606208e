# ---------------------------------------------------------------------------
# Makefile  Set-up, characterisation, merge, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3.11
VENV    := .venv
PY      := $(VENV)/bin/python
LUTRA   := bin/lutra
CORNER  ?= typ_1p20V_25C
CELLS   ?= sg13g2_dfrbp_1
BUILT   := typ_1p20V_25C
ifndef PDK_ROOT
$(error PDK_ROOT must point at the folder that holds ihp-sg13g2)
endif
export PDK      := ihp-sg13g2

.PHONY: all venv corners characterise lib rewrite bench sample extract-sample unseen classes \
	report report-check paths study unit signoff pending test clean

all: characterise lib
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

lib: venv
	$(LUTRA) lib merge --corner $(BUILT)

# each per-cell file of a corner written again from its own values
rewrite: venv
	$(LUTRA) rewrite --corner $(BUILT)

# parse time of the kit's Liberty files, 10 s at most each
bench: venv
	$(LUTRA) lib parse --limit 10 $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/*.lib

sample: venv
	$(LUTRA) sample

extract-sample: venv
	$(LUTRA) extract-sample

# ---------------------------------------------------------------------------
# Accuracy gates, reports and the grid study
# ---------------------------------------------------------------------------
unseen: venv
	$(LUTRA) check unseen --corner $(BUILT)

# reads the reference CSV of the last signoff run
classes: venv
	$(LUTRA) check classes --corner $(BUILT)

report: venv
	$(LUTRA) report --corner $(BUILT)

# committed reports equal the ones written from this run's reference CSV
report-check: venv
	$(LUTRA) report --corner $(BUILT) --out build/report-check/$(BUILT)
	@for made in build/report-check/$(BUILT)/*.md; do \
	  diff -u reports/$(BUILT)/$$(basename $$made) $$made || \
	    { echo "reports/$(BUILT) is stale: run make report and commit it"; exit 1; }; \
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

# each stage prints its wall time; signoff fails the target on FAIL or ERROR
test: venv
	@set -e; \
	stage() { start=$$(date +%s); "$$@"; echo "stage $$*: $$(( $$(date +%s) - start )) s" | tee -a build/stages.txt; }; \
	mkdir -p build; : > build/stages.txt; \
	stage $(MAKE) --no-print-directory unit; \
	stage $(MAKE) --no-print-directory sample; \
	stage $(MAKE) --no-print-directory lib; \
	stage $(MAKE) --no-print-directory paths; \
	stage $(MAKE) --no-print-directory unseen; \
	stage $(MAKE) --no-print-directory signoff; \
	stage $(MAKE) --no-print-directory classes; \
	stage $(MAKE) --no-print-directory report-check; \
	$(MAKE) --no-print-directory pending

clean:
	rm -rf build
