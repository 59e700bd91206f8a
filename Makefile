PYTHON ?= python3
CONFIG := signoff/ocarail.toml
CORNER ?= tt

-include mk/*.mk

.PHONY: all test signoff sim luts size layout pex model datasheet python-packages

all: test signoff

# the Python packages that the scripts, benches and tests import
PACKAGES := build/python-packages.stamp

python-packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: $(PACKAGES)
	signoff run $(CONFIG)
	cat signoff/pending

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

luts:
	$(PYTHON) -m ocarail.luts --out build/luts
