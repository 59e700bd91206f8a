# production trim of one mismatch sample

# keep the including makefile's default goal
trim_run_saved_goal := $(.DEFAULT_GOAL)

TRIM_DIR ?= build/trim

.PHONY: trim

trim:
	$(if $(SEED),,$(error make trim needs a mismatch seed, as in make trim SEED=7))
	PYTHONPATH=$(CURDIR) $(or $(PYTHON),python3) -m ocarail.trim_run --seed $(SEED) --folder $(TRIM_DIR)

.DEFAULT_GOAL := $(trim_run_saved_goal)
