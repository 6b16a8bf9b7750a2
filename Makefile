# orisrd

CONFIG := signoff/orisrd.toml
RANGE  ?= hi
CORNER ?= tt
JOBS   ?= $(shell nproc)
DESIGN ?= orisrd
PYTHON_EXE ?= python3

.PHONY: all model_check model_sweep sim crossings path_offset handover excess_phase ripple check signoff test pending nodesets gds layout wiring picture datasheet plots bench_minutes

all: check

# one corner, one range: f-3dB, DC gain, THD and supply current
sim: gds
	python3 tools/sim.py --range $(RANGE) --corner $(CORNER) --jobs $(JOBS)

# shortest benches at the crossings of the specification's ranges, never in CI
crossings: gds
	python3 tools/crossings.py --jobs $(JOBS)

# uncorrected path offset, servo removed, 30 seeded samples at each corner and range, never in CI
path_offset:
	python3 tools/path_offset.py --jobs $(JOBS)

# servo's fast mode against its slow mode, 30 seeded parts at tt and ss_cold in the low range, never in CI
handover: gds
	python3 tools/handover.py --jobs $(JOBS)

# excess phase of each integrator with the leads shorted in a copy, never in CI
excess_phase: gds
	python3 tools/excess_phase.py --jobs $(JOBS)

# 100 mVpp at 1 MHz and 2.5 MHz on vdd and on in, settled move of out - in, never in CI
ripple: gds
	python3 tools/ripple.py --jobs $(JOBS)

# whole sign-off, the project's own tests, then what is still open
check: test gds signoff pending

# the core's own configuration first, then the filter with the core extracted
signoff: gds
	@echo "== signoff, started $$(date +%T)"
	status=0; \
	signoff run signoff/srd_biquad.toml -j $(JOBS) || status=1; \
	signoff run $(CONFIG) -j $(JOBS) || status=1; \
	exit $$status

# draw the core
gds:
	$(PYTHON_EXE) layout/srd_biquad.py

# draw the core, then its DRC, LVS and extraction (build/extracted/srd_biquad.spice)
layout: gds
	signoff run signoff/srd_biquad.toml --only drc,lvs -j 1
	signoff extract signoff/srd_biquad.toml

# wiring capacitance of the matched groups' shared nodes in the extracted core, largest first with NETS=all
NETS ?= xpu_g xp1_g xp2_g xn1_g xn2_g xsu_c xs1_c xs2_c
wiring: layout
	python3 tools/wiring.py $(if $(filter all,$(NETS)),,$(NETS))

# redraw the picture of the core in doc/
picture: gds
	$(PYTHON_EXE) layout/picture.py

test:
	@echo "== tests, started $$(date +%T)"
	tests/run

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# core-minutes per bench of the last sign-off run (DESIGN=srd_biquad for the core's)
bench_minutes:
	python3 tools/bench_minutes.py --design $(DESIGN)

# seed the benches' operating point again after a netlist or layout change
nodesets: gds
	signoff extract signoff/srd_biquad.toml
	python3 tools/nodesets.py

# model against the transistors at one corner and range, with the verdicts on the rows of that range
model_check: gds
	python3 tools/model_check.py --range $(RANGE) --corner $(CORNER) --jobs $(JOBS)

# the model's magnitude response from 0.01 fc to 100 fc and its step response at each corner and range,
# with its parameters from new model bench runs (core extracted); a table, build/model_sweep/*.csv and
# doc/model_sweep.png; exit 1 when a run, a parameter file or a figure is missing; never in CI
model_sweep: gds
	python3 tools/model_sweep.py --jobs $(JOBS)
	python3 tools/model_sweep_plot.py

# rewrite the characteristics table of doc/datasheet.md from the last full sign-off run
datasheet:
	$(PYTHON_EXE) tools/datasheet.py

# redraw the datasheet's plots in doc/ from new runs with the core extracted, never in CI
plots:
	python3 tools/plots.py
