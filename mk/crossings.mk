# recorded runs at the crossings, outside CI, without mismatch

# keep the including makefile's default goal
crossings_saved_goal := $(.DEFAULT_GOAL)

CROSSINGS = ss_m40_3v0_low ss_85_3v0_low ff_m40_3v6_high ff_85_3v6_high ff_85_3v0_low ff_m40_3v0_low \
  sf_m40_3v0 sf_m40_3v6 fs_m40_3v0 fs_m40_3v6 fs_85_3v6
CROSSING_BENCHES = loop settle offset_cm trim_range buffer iq short power_down entry wake
CROSSING_JOBS = 3

crossing_config = crossings/ocarail.toml
crossing_sources = $(crossing_config) signoff/ocarail.toml signoff/ocarail.limits.toml \
  $(wildcard circuits/*.spice) benches/fixture.spice build/layout/ocarail_core.gds mk/crossings.mk
crossing_logs = $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(crossing)/$(bench)/signoff.log))

# A missed row is a result and is kept. Only a run that signoff could not judge
# (exit status 2 or more) stops the target.
define crossing_run
build/crossings/$(1)/$(2)/signoff.log: benches/$(2).sp $$(crossing_sources)
	@mkdir -p build/crossings/$(1)
	@echo "signoff sim $(crossing_config) $(2) --corner $(1)"
	@status=0; signoff sim $(crossing_config) $(2) --corner $(1) --samples 0 -j 1 --out build/crossings/$(1)/$(2) \
	  > build/crossings/$(1)/$(2).tmp 2>&1 || status=$$$$?; \
	if [ $$$$status -ge 2 ]; then cat build/crossings/$(1)/$(2).tmp; exit 1; fi; \
	echo "run at $$$$(git rev-parse --short HEAD)$$$$(git diff --quiet HEAD -- circuits benches layout || echo ', circuits, benches or layout changed since')" \
	  >> build/crossings/$(1)/$(2).tmp; \
	mv build/crossings/$(1)/$(2).tmp $$@
endef

$(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(eval $(call crossing_run,$(crossing),$(bench)))))

.PHONY: crossings crossing-runs

crossing-runs: $(crossing_logs)

crossings:
	@$(MAKE) --no-print-directory -j$(CROSSING_JOBS) crossing-runs
	@for log in $(crossing_logs); do \
	  echo "== $$log"; \
	  grep -v '^Not a sign-off' $$log; \
	done
	@if grep -l -e 'not measured' $(crossing_logs); then echo "a run above gave no figure"; exit 1; fi
	@echo "missed rows: $$(cat $(crossing_logs) | grep -c '^row .*, missed')"

.DEFAULT_GOAL := $(crossings_saved_goal)
