# recorded runs of ocarail_trim, outside CI

# keep the including makefile's default goal
trim_saved_goal := $(.DEFAULT_GOAL)

TRIM_DAC_CORNERS = tt slow_cold slow_hot fast_cold fast_hot
TRIM_DAC_SEEDS = $(shell seq 1 24)
TRIM_SHIFTER_RUNS = sf_m40 sf_85

trim_dac_runs = $(TRIM_DAC_CORNERS) $(addprefix tt_seed,$(TRIM_DAC_SEEDS))
trim_dac_logs = $(foreach run,$(trim_dac_runs),build/trim_dac/$(run)/run.log)
trim_shifter_logs = $(foreach run,$(TRIM_SHIFTER_RUNS),build/trim_shifter/$(run)/run.log)
trim_sources = circuits/ocarail_trim.spice ocarail/kit.py mk/trim_dac.mk

# a run folder is named CORNER or CORNER_seedN after the kit's corners
trim_dac_header = import sys; from ocarail import kit; \
  corner, _, seed = sys.argv[1].partition("_seed"); c = kit.CORNERS[corner]; \
  print(kit.header(c["process"], c["temp"], int(seed) if seed else None, c["res"], c["cap"]), end=""); \
  print(".param vdd=%g dvdd=%g" % (c["vdd"], c["dvdd"]))

# the shifter crossing is sf with dvdd 1.62 V against avdd 3.6 V, which no corner holds
trim_shifter_header = import sys; from ocarail import kit; \
  temp = float(sys.argv[1].split("_")[1].replace("m", "-")); \
  print(kit.header("sf", temp), end=""); print(".param vdd=3.6 dvdd=1.62")

trim_spiceinit = printf 'set ngbehavior=hsa\nset num_threads=1\n'

# ngspice exits 0 on a failed measure, so the log is searched as well
define trim_run
	$(trim_spiceinit) > $(@D)/.spiceinit
	cd $(@D) && ngspice -b $(CURDIR)/$(1) > run.tmp 2>&1
	@if grep -qi -e error -e failed $(@D)/run.tmp; then grep -i -e error -e failed $(@D)/run.tmp; exit 1; fi
	mv $(@D)/run.tmp $@
endef

build/trim_dac/%/run.log: benches/trim_dac.sp $(trim_sources)
	@mkdir -p $(@D)
	PYTHONPATH=$(CURDIR) $(or $(PYTHON),python3) -c '$(trim_dac_header)' $* > $(@D)/header.sp
	$(call trim_run,benches/trim_dac.sp)

build/trim_shifter/%/run.log: benches/trim_shifter.sp $(trim_sources)
	@mkdir -p $(@D)
	PYTHONPATH=$(CURDIR) $(or $(PYTHON),python3) -c '$(trim_shifter_header)' $* > $(@D)/header.sp
	$(call trim_run,benches/trim_shifter.sp)

.PHONY: trim-dac trim-shifter

trim-dac: $(trim_dac_logs)
	@for log in $(trim_dac_logs); do \
	  echo "== $$log"; \
	  grep -E '^(i_(up|dn|total)_(code|avdd)|lsb_ua|unit_ua|dnl_carry32|dnl_max|inl_max|leak_|i_dvdd|i_avdd|trim_up_min|i_up_change|tail5_code|unit_|ngate|nbias_v)' $$log; \
	done

trim-shifter: $(trim_shifter_logs)
	@for log in $(trim_shifter_logs); do \
	  echo "== $$log"; \
	  grep -E '^(code_read|enable_|flip_delay|misses|lands_all|dvdd_min)' $$log; \
	  grep -q '^misses = 0$$' $$log || { echo "$$log: a bit landed on the wrong side"; exit 1; }; \
	done

.DEFAULT_GOAL := $(trim_saved_goal)
