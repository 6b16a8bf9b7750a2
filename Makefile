# orisrd

CONFIG := signoff/orisrd.toml
RANGE  ?= hi
CORNER ?= tt
JOBS   ?= $(shell nproc)

.PHONY: all sim crossings check signoff test pending nodesets

all: check

# one corner, one range: f-3dB, DC gain, THD and supply current
sim:
	python3 tools/sim.py --range $(RANGE) --corner $(CORNER) --jobs $(JOBS)

# shortest benches at the crossings of the specification's ranges, never in CI
crossings:
	python3 tools/crossings.py --jobs $(JOBS)

# whole sign-off, the project's own tests, then what is still open
check: test signoff pending

signoff:
	signoff run $(CONFIG) -j $(JOBS)

test:
	tests/run

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# seed the benches' operating point again after a netlist change
nodesets:
	python3 tools/nodesets.py
