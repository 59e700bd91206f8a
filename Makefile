PYTHON ?= python3
CONFIG := signoff/ocarail.toml
CORNER ?= tt

-include mk/*.mk

.PHONY: all test signoff sim luts size layout pex model datasheet

all: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)
	cat signoff/pending

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

luts:
	$(PYTHON) -m ocarail.luts --out build/luts
