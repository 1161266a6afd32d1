PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/acavco.toml

.PHONY: setup typical test signoff cases clean plots

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not on PATH"; exit 1; }

# whole circuit at the typical corner, with its table of figures
typical: setup
	$(SIGNOFF) sim $(CONFIG) tune wake off --corner tt --out build/typical
	@cat build/typical/spec/table.md

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	$(SIGNOFF) run $(CONFIG)

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build

# datasheet plots from a run folder (default: the last sign-off run)
RUN ?= build/signoff/acavco
plots:
	$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) -m acavco.plots $(RUN) doc
