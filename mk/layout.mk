# drawn core from the kit's device generators

# keep the including makefile's default goal
layout_saved_goal := $(.DEFAULT_GOAL)

LAYOUT_DIR ?= build/layout
MAGIC_RC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PICTURE ?= doc/ocarail_core_layout.png

.PHONY: layout layout-picture

layout: $(LAYOUT_DIR)/ocarail_core.gds

# every generated cell is written again, so stale ones are cleared first
$(LAYOUT_DIR)/ocarail_core.gds: layout/ocarail_core.tcl
	@mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/*.mag $@
	cd $(LAYOUT_DIR) && { magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/ocarail_core.tcl \
	  < /dev/null > magic.log 2>&1 || { tail -n 20 magic.log; exit 1; }; }
	@test -s $@ || { echo "make layout: magic wrote no $@" >&2; exit 1; }

# committed picture for the docs
layout-picture: layout
	$(or $(PYTHON_EXE),python3) layout/picture.py $(LAYOUT_DIR)/ocarail_core.gds $(LAYOUT_PICTURE)

.DEFAULT_GOAL := $(layout_saved_goal)
