# ----------------------------------------------------------------------------
# Makefile.inc
# KLayout build, DRC and picture of the integrator core
# ----------------------------------------------------------------------------

LAYOUT_GDS     := build/gds/integrator_core.gds
LAYOUT_NET     := build/extracted/integrator_core.spice
LAYOUT_MERGED  := build/extracted/integrator_core.merged.spice
LAYOUT_PNG     ?= doc/integrator_core_layout.png
LAYOUT_WIDTH   ?= 1000
LAYOUT_DRC_DIR := build/drc/integrator_core
LAYOUT_KIT     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_PYTHON  ?= $(or $(PYTHON_EXE),python3)
KLAYOUT        ?= klayout

.PHONY: layout layout-net layout-drc layout-png

# Rebuilt on every call; it takes seconds, and the kit's PCells are inputs
# that make can't watch.
layout:
	@mkdir -p $(dir $(LAYOUT_GDS))
	KLAYOUT_PATH=$(LAYOUT_KIT) GDS=$(LAYOUT_GDS) $(KLAYOUT) -zz -r layout/integrator_core.py

# The channel's benches simulate the core as Magic extracts it, with its
# parallel fingers merged into multiplied devices. The extraction matches the
# layout against the schematic first, so a layout that does not match stops
# here.
layout-net: layout
	signoff extract signoff/integrator_core.toml integrator_core
	$(PYTHON) layout/merge_fingers.py $(LAYOUT_NET) $(LAYOUT_MERGED)

# kit deck, main and extra rules, one thread, no density on a lone block
layout-drc: layout
	rm -rf $(LAYOUT_DRC_DIR)
	$(LAYOUT_PYTHON) $(LAYOUT_KIT)/tech/drc/run_drc.py --path=$(LAYOUT_GDS) \
	    --topcell=integrator_core --mp=1 --density_thr=1 --no_density \
	    --run_dir=$(LAYOUT_DRC_DIR)

# the committed picture of the core
layout-png: layout
	KLAYOUT_PATH=$(LAYOUT_KIT) GDS=$(LAYOUT_GDS) PNG=$(LAYOUT_PNG) WIDTH=$(LAYOUT_WIDTH) \
	    $(KLAYOUT) -zz -r layout/plot_gds.py
