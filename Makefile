# ---------------------------------------------------------------------------
# Makefile  Set-up, characterisation, merge, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3.11
VENV    := .venv
PY      := $(VENV)/bin/python
LUTRA   := $(PY) -m lutra.cli
CORNER  ?= typ_1p20V_25C
CELLS   ?= sg13g2_dfrbp_1
BUILT   := typ_1p20V_25C
ifndef PDK_ROOT
$(error PDK_ROOT must point at the folder that holds ihp-sg13g2)
endif
export PDK      := ihp-sg13g2

.PHONY: all venv corners characterise lib bench sample extract-sample unit signoff pending test clean

all: characterise lib
	@echo "per-cell files: lib/$(CORNER)/"
	@echo "merged library: build/lib/$(CORNER)/lutra_$(CORNER).lib"

# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------
# dependencies only; the package always runs from this folder, so a copy of
# the project never imports another copy's sources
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

# parse time of the kit's Liberty files, 10 s at most each
bench: venv
	$(LUTRA) lib parse --limit 10 $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/*.lib

sample: venv
	$(LUTRA) sample

extract-sample: venv
	$(LUTRA) extract-sample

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
	stage $(MAKE) --no-print-directory signoff; \
	$(MAKE) --no-print-directory pending

clean:
	rm -rf build
