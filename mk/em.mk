# current ratings of the drawn core's supply and output metal

# keep the including makefile's default goal
em_saved_goal := $(.DEFAULT_GOAL)

EM_GDS ?= build/layout/ocarail_core.gds
EM_TABLE ?= doc/layout.rst
SUPPLY_DIR ?= build/supply

.PHONY: em supply-currents

em: $(EM_GDS) build/python-packages.stamp
	PYTHONPATH=$(CURDIR) $(or $(PYTHON),python3) -m ocarail.em --gds $(EM_GDS) --table $(EM_TABLE)

# the block currents of the table, from the schematic at the five corners, outside CI
supply-currents:
	PYTHONPATH=$(CURDIR) $(or $(PYTHON),python3) -m ocarail.supply --out $(SUPPLY_DIR) --jobs 2

.DEFAULT_GOAL := $(em_saved_goal)
