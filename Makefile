# PYTHON ENVIRONMENT
# The packages go into a virtual environment of our own, because a system Python can be
# externally managed and refuse pip. Its bin comes first on PATH for every recipe, so the bare
# python3 of the benches' posts and commands is this one too.
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
# the Python that has the klayout module
KLAYOUT_PYTHON ?= $(PYTHON)
SIGNOFF ?= signoff
CONFIG := signoff/acavco.toml

.PHONY: setup typical test signoff cases clean plots crossings gds extract pncheck codes

setup: $(VENV)/installed
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not on PATH"; exit 1; }

# The environment is made anew whenever requirements.txt changes. Once the old one is removed,
# python3 is the first one on PATH behind it.
$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# whole circuit and the model at the typical corner, with its table of figures
typical: setup extract
	$(SIGNOFF) sim $(CONFIG) tune wake off model agree --corner tt --out build/typical
	@cat build/typical/spec/table.md

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup extract
	$(SIGNOFF) run signoff/acavco_core.toml
	$(SIGNOFF) run $(CONFIG)

cases: setup
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build

# datasheet plots from a run folder (default: the last sign-off run) and the codes' curves of the
# last `make codes`
RUN ?= build/signoff/acavco
plots: setup gds
	$(PYTHON) -m acavco.plots $(RUN) doc build/gds/acavco_core.gds build/codes

# the drawn core, from its script
gds: setup
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/acavco_core.py build/gds/acavco_core.gds

# Magic's extraction of the core, its parallel fingers joined for simulation speed
extract: gds
	$(SIGNOFF) extract signoff/acavco_core.toml acavco_core
	$(PYTHON) -m acavco.extracted build/extracted/acavco_core.spice build/extracted/acavco_core.merged.spice cells/acavco_core.spice

# crossings of the ranges, outside CI: one run folder a corner
# mc runs the sample count of its sign-off rows, with the same seeds. signoff sim takes every
# core unless told, so each crossing is held to CROSSING_CORES.
CROSSINGS := ff_low_hot ss_high_cold sf fs tt_low_hot ss_hot_rc_low ff_cold_rc_high
CROSSING_BENCHES := varactor_cv pair_op inductor_ac tail_dc buffer_tran band tune wake off model mc
CROSSING_PARALLEL ?= 2
CROSSING_CORES ?= 2
crossings: setup extract
	rm -rf build/crossings
	printf '%s\n' $(CROSSINGS) | xargs -P $(CROSSING_PARALLEL) -I{} sh -c '$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner {} -j $(CROSSING_CORES) --out build/crossings/{} > build/crossings.{}.log 2>&1 || echo "crossing {}: a row missed or a run failed, see build/crossings.{}.log"'
	$(PYTHON) -m acavco.crossings build/crossings > doc/crossings_figures.md

# phase noise from long transients at tt, outside CI, against the model's terms: the tank's noise
# stationary (pn_tran), the pair's noise following the cycle (pn_tran_pair) and that with the
# mirror's tail noise (pn_tran_tail), each at 2.50 GHz and at the model's worst vtune (its
# pn_worst_vtune_v and f_v1p6_ghz); three runs at a time, longest first, one folder a run
PN_WORST_VTUNE ?= 1.6
PN_WORST_CARRIER ?= 2.86g
PN_RUNS := pn_tran_tail.centre pn_tran_tail.worst pn_tran_pair.centre pn_tran_pair.worst pn_tran.centre pn_tran.worst
pncheck: setup extract
	rm -rf build/pncheck
	mkdir -p build/pncheck
	printf '%s\n' $(PN_RUNS) | xargs -P 3 -I{} sh -c 'run=$$1; bench=$${run%.*}; at=; \
		if [ $${run#*.} = worst ]; then at="--at vtune_nominal=$(PN_WORST_VTUNE) --at carrier=$(PN_WORST_CARRIER)"; fi; \
		start=$$(date +%s); \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt $$at --out build/pncheck/$$run > build/pncheck/$$run.log 2>&1; status=$$?; \
		echo "$$run: $$(($$(date +%s) - start)) s, exit $$status" >> build/pncheck/times.txt; exit $$status' sh {}; \
	status=$$?; \
	for run in $(PN_RUNS); do \
		echo "== $$run"; \
		folder=$$(dirname "$$(find build/pncheck/$$run/spec -name run.log | head -1)"); \
		grep -E '^[a-z0-9_]+ = ' $$folder/run.log; \
		cat $$folder/post.log; \
	done; \
	cat build/pncheck/times.txt; \
	exit $$status

# tuning curve, tuning gain and pushing at every band code, outside CI: one run folder a corner and
# code, one core a run, CODES_PARALLEL runs at a time. The table is written even when a run fails,
# and then lists the miss and the target fails. CODES_CONFIG can name a configuration without the
# drawn core while its layout is redrawn, and then nothing is extracted.
CODES_CONFIG ?= $(CONFIG)
CODES_CORNERS ?= tt ss_cold ss_hot ff_hot
CODES_BANDS ?= 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
CODES_PARALLEL ?= 3
codes: setup $(if $(filter $(CONFIG),$(CODES_CONFIG)),extract)
	rm -rf build/codes
	mkdir -p build/codes
	for corner in $(CODES_CORNERS); do for band in $(CODES_BANDS); do echo $$corner $$band; done; done | \
	xargs -P $(CODES_PARALLEL) -L 1 sh -c 'start=$$(date +%s); \
		$(SIGNOFF) sim $(CODES_CONFIG) codes --corner $$1 --at band=$$2 -j 1 --out build/codes/$$1_$$2 > build/codes/$$1_$$2.log 2>&1; \
		status=$$?; echo "$$1 $$2 $$(($$(date +%s) - start)) $$status" >> build/codes/times.txt' sh
	$(PYTHON) -m acavco.codes table build/codes --corners "$(CODES_CORNERS)" --codes "$(CODES_BANDS)" > doc/codes_figures.md
