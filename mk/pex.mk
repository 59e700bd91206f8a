# extracted core against its schematic at one corner

# keep the including makefile's default goal
pex_saved_goal := $(.DEFAULT_GOAL)

PEX_BENCHES = loop settle
pex_rows = ^row (ugb|pm|gain|gain_span|settle),

.PHONY: pex

pex: layout
	@mkdir -p build/pex
	signoff extract signoff/ocarail_core.toml --out build/pex/extract
	@for bench in $(PEX_BENCHES); do \
	  for netlist in extracted schematic; do \
	    flag=$$( [ $$netlist = schematic ] && echo --schematic ); \
	    echo "== $$bench at $(CORNER), $$netlist"; \
	    signoff sim $(CONFIG) $$bench --corner $(CORNER) $$flag --out build/pex/$$bench.$$netlist \
	      > build/pex/$$bench.$$netlist.log 2>&1 || { tail -n 20 build/pex/$$bench.$$netlist.log; exit 1; }; \
	    grep -E '$(pex_rows)' build/pex/$$bench.$$netlist.log; \
	    grep -E "^$$bench " build/pex/$$bench.$$netlist.log | grep -oE '(slew_rise_vus|slew_fall_vus|gm_db)=[^,]*' || true; \
	  done; \
	done

.DEFAULT_GOAL := $(pex_saved_goal)
