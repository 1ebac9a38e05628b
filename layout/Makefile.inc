# ----------------------------------------------------------------------------
# Makefile.inc
# KLayout build, DRC and picture of the integrator core
# ----------------------------------------------------------------------------

LAYOUT_GDS     := build/gds/integrator_core.gds
LAYOUT_PNG     ?= doc/integrator_core_layout.png
LAYOUT_WIDTH   ?= 1000
LAYOUT_DRC_DIR := build/drc/integrator_core
LAYOUT_KIT     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_PYTHON  ?= $(or $(PYTHON_EXE),python3)
KLAYOUT        ?= klayout

.PHONY: layout layout-drc layout-png

# Rebuilt on every call; it takes seconds, and the kit's PCells are inputs
# that make can't watch.
layout:
	@mkdir -p $(dir $(LAYOUT_GDS))
	KLAYOUT_PATH=$(LAYOUT_KIT) GDS=$(LAYOUT_GDS) $(KLAYOUT) -zz -r layout/integrator_core.py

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
