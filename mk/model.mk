# make model CORNER=slow_hot: the model bench at one corner of the specification. Its block runs on the
# extracted core give the model's parameters, and the bench prints the model's settling, slew and final
# levels beside the transistors' on the same step, with the model's THD, gain, bandwidth and noise.

# keep the including makefile's default goal
model_saved_goal := $(.DEFAULT_GOAL)

MODEL_DIR ?= build/model

.PHONY: model

model: build/layout/ocarail_core.gds
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(MODEL_DIR)/$(CORNER) -j 1

.DEFAULT_GOAL := $(model_saved_goal)
