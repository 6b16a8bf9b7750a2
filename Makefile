# orisrd

CONFIG := signoff/orisrd.toml
RANGE  ?= hi
CORNER ?= tt
JOBS   ?= $(shell nproc)

range_hi = $(if $(filter lo,$(RANGE)),0,1)

.PHONY: all sim check signoff test pending nodesets

all: check

# one corner, one range: f-3dB, DC gain, THD and supply current
sim:
	signoff sim $(CONFIG) ac thd supply --corner $(CORNER) --at range_hi=$(range_hi) -j $(JOBS) --out build/sim/$(RANGE)-$(CORNER)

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
