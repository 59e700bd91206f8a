# datasheet from the last sign-off run

# keep the including makefile's default goal
datasheet_saved_goal := $(.DEFAULT_GOAL)

DATASHEET_RUN ?= build/signoff/ocarail
DATASHEET_CORE_RUN ?= build/signoff/ocarail_core
DATASHEET_CURVES ?=
DATASHEET_OPTIONS ?=

.PHONY: datasheet

# A clean clone holds no run, so the target first draws the layout and signs off each
# configuration that has none (signoff/ocarail.toml takes about 25 minutes on 8 cores). This
# works from a clean clone once make luts has run. A run that is already there is read as it is.
# A missed row is a result and is kept, and only a run that signoff could not judge (exit
# status 2 or more) stops the target. For a run without the model bench, whose trim codes the
# offset-against-code curve needs, DATASHEET_OPTIONS=--no-trim-curve leaves that curve out.
datasheet: $(DATASHEET_RUN)/spec/values.csv $(DATASHEET_CORE_RUN)/spec/values.csv
	PYTHONPATH=$(CURDIR) $(or $(PYTHON),python3) -m ocarail.datasheet --run $(DATASHEET_RUN) \
	  --core-run $(DATASHEET_CORE_RUN) $(if $(DATASHEET_CURVES),--curves $(DATASHEET_CURVES)) $(DATASHEET_OPTIONS)

$(DATASHEET_RUN)/spec/values.csv:
	$(MAKE) --no-print-directory layout
	signoff run signoff/ocarail.toml --out $(DATASHEET_RUN) || [ $$? -lt 2 ]

$(DATASHEET_CORE_RUN)/spec/values.csv:
	$(MAKE) --no-print-directory layout
	signoff run signoff/ocarail_core.toml --out $(DATASHEET_CORE_RUN) || [ $$? -lt 2 ]

.DEFAULT_GOAL := $(datasheet_saved_goal)
