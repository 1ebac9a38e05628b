# ----------------------------------------------------------------------------
# Makefile.inc
# OpenROAD flow run of the sequencer
# ----------------------------------------------------------------------------

.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py
