# make size CORNER=slow_hot, or CORNER=ss TEMP=-40: device sizes from the look-up tables, the loop
# pre-screen at that process and temperature, and ngspice's loop and settle benches beside it. A process
# and temperature that no corner of the specification holds (CORNER=sf TEMP=25) prints the pre-screen
# alone and exits 0.

# keep the including makefile's default goal
size_saved_goal := $(.DEFAULT_GOAL)

SIZE_DIR ?= build/size
SIZE_JOBS ?= 2

.PHONY: size

size:
	PYTHONPATH=$(CURDIR) $(or $(PYTHON),python3) -m ocarail.size --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) \
	  --luts build/luts --out $(SIZE_DIR) --jobs $(SIZE_JOBS)

.DEFAULT_GOAL := $(size_saved_goal)
