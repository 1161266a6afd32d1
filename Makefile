PYTHON ?= python3
# the Python that has the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIG := signoff/acavco.toml

.PHONY: setup typical test signoff cases clean plots crossings gds extract pncheck

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not on PATH"; exit 1; }

# whole circuit and the model at the typical corner, with its table of figures
typical: setup extract
	$(SIGNOFF) sim $(CONFIG) tune wake off model agree --corner tt --out build/typical
	@cat build/typical/spec/table.md

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup extract
	$(SIGNOFF) run signoff/acavco_core.toml
	$(SIGNOFF) run $(CONFIG)

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build

# datasheet plots from a run folder (default: the last sign-off run)
RUN ?= build/signoff/acavco
plots: gds
	$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) -m acavco.plots $(RUN) doc build/gds/acavco_core.gds

# the drawn core, from its script
gds:
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/acavco_core.py build/gds/acavco_core.gds

# Magic's extraction of the core, its parallel fingers joined for simulation speed
extract: gds
	$(SIGNOFF) extract signoff/acavco_core.toml acavco_core
	$(PYTHON) -m acavco.extracted build/extracted/acavco_core.spice build/extracted/acavco_core.merged.spice

# crossings of the ranges, outside CI: one run folder a corner
# mc runs the sample count of its sign-off rows, with the same seeds. signoff sim takes every
# core unless told, so each crossing is held to CROSSING_CORES.
CROSSINGS := ff_low_hot ss_high_cold sf fs tt_low_hot ss_hot_rc_low ff_cold_rc_high
CROSSING_BENCHES := varactor_cv pair_op inductor_ac tail_dc buffer_tran tune wake off model mc
CROSSING_PARALLEL ?= 2
CROSSING_CORES ?= 2
crossings: setup extract
	rm -rf build/crossings
	printf '%s\n' $(CROSSINGS) | xargs -P $(CROSSING_PARALLEL) -I{} sh -c '$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner {} -j $(CROSSING_CORES) --out build/crossings/{} > build/crossings.{}.log 2>&1 || echo "crossing {}: a row missed or a run failed, see build/crossings.{}.log"'
	$(PYTHON) -m acavco.crossings build/crossings > doc/crossings_figures.md

# phase noise from a long transient at tt, outside CI, against the model's tank term
pncheck: setup extract
	$(SIGNOFF) sim $(CONFIG) pn_tran --corner tt --out build/pncheck
	@cat build/pncheck/spec/pn_tran/tt/post.log
