# ----------------------------------------------------------------------------
# Makefile
# Build, channel run, records and tests of the RSSI channel
# ----------------------------------------------------------------------------

CONFIG  := signoff/rssi.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHANNEL := build/signoff/rssi.sim.channel/spec/channel/typical
PYTHON  ?= python3

.PHONY: all channel figures overload-figure logic unit test signoff clean
all: rtl layout-net

include rtl/Makefile.inc
include layout/Makefile.inc
include model/Makefile.inc
include records/Makefile.inc
include flow/Makefile.inc

# whole channel at the typical corner, and a plot of its frames
channel: rtl layout-net
	signoff sim $(CONFIG) channel --corner typical
	PYTHONPATH=. $(PYTHON) scripts/plot_frame.py $(CHANNEL)/frame.txt build/channel_frame.png

# frame timing figure of the datasheet, from a run of the sequencer
figures: doc/frame_timing.png

# overload transfer of the datasheet, from the overload bench at the typical
# corner on ranges 0 and 3
OVERLOAD := build/overload
overload-figure: rtl layout-net
	signoff sim $(CONFIG) overload --corner typical --at range_index=0,3 -j 2 --out $(OVERLOAD)
	PYTHONPATH=. $(PYTHON) scripts/plot_overload.py $(OVERLOAD)/spec/overload typical doc/overload_transfer.png

doc/frame_timing.png: rtl/rssi_sequencer.sv scripts/timing_dump.sv scripts/plot_timing.py
	$(PYTHON) scripts/plot_timing.py $@

# sequencer testbenches in Icarus
logic:
	sh tb/run_bench.sh sequencer_bench
	sh tb/run_bench.sh sequencer_reset

unit:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; a failed one stops none of the others
signoff: rtl layout-net
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit signoff

clean:
	rm -rf build
