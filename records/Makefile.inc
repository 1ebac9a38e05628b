# ----------------------------------------------------------------------------
# Makefile.inc
# Recorded runs off the sign-off corners
# ----------------------------------------------------------------------------

RECORDS       := build/records
RECORD_CONFIG := records/records.toml
RECORD_THIRD  := records/pull_down_third.toml
RECORD_SIM    := signoff sim -j 2

# sequencer build, when this file is called on its own (make -f records/Makefile.inc)
ifndef RTL_COSIM
include rtl/Makefile.inc
endif

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

RECORD_ARGS_dr3           := $(RECORD_CONFIG) linearity --corner caps_low --at range_index=0,3
RECORD_ARGS_dr7-shift     := $(RECORD_CONFIG) level_shift --corner sf_cold,slow
RECORD_ARGS_dr7-third     := $(RECORD_THIRD) level_shift --corner sf_cold,slow
RECORD_ARGS_dr7-power-up  := $(RECORD_CONFIG) power_up --corner sf_cold,slow --at vddd=0 --at ramp_time=1e-5,1e-3
RECORD_ARGS_dr8           := $(RECORD_CONFIG) overload --corner typical,slow --at range_index=3

# Crossed corners: each block's shortest bench. amp_gain, stability and
# integrate hold the core and its bias, level_shift the shifters, test_mode
# the sample-and-hold and the output buffer, channel the whole with logic.
CROSSED        := ss_hot,ss_cold_high,ff_hot_low,ss_passives_fast,ff_passives_slow,fs_cold_low,sf_hot_low
CROSSED_BENCHES := amp_gain stability integrate level_shift test_mode channel
# Mismatch samples stay at the locked typical corner: --samples 0.
$(foreach bench,$(CROSSED_BENCHES),$(eval RECORD_ARGS_crossed-$(bench) := $(RECORD_CONFIG) $(bench) --corner $(CROSSED) --samples 0))

RECORD_RUNS := record-dr3 record-dr7-shift record-dr7-third record-dr7-power-up record-dr8 \
               $(addprefix record-crossed-,$(CROSSED_BENCHES))

.PHONY: records record-dr7 record-crossed $(RECORD_RUNS)

# One record after another, two simulations at a time. A failed record stops
# none of the others, and its output is kept like any other.
records: rtl layout
	$(MAKE) -f $(firstword $(MAKEFILE_LIST)) --no-print-directory -k -j1 $(RECORD_RUNS)

record-dr7: record-dr7-shift record-dr7-third record-dr7-power-up

record-crossed: $(addprefix record-crossed-,$(CROSSED_BENCHES))

# Figures go to build/records/NAME.txt, runs to build/records/NAME/
$(RECORD_RUNS): record-%: rtl layout
	@mkdir -p $(RECORDS)
	$(RECORD_SIM) $(RECORD_ARGS_$*) --out $(RECORDS)/$* > $(RECORDS)/$*.txt 2>&1; \
	  status=$$?; cat $(RECORDS)/$*.txt; exit $$status

# ----------------------------------------------------------------------------
# Weakened level shifter
# ----------------------------------------------------------------------------

record-dr7-third: $(RECORDS)/level_shifter_third.spice

# XMn1 and XMn2 at a third of their width. The rule fails unless exactly
# those two lines carry a width in um.
$(RECORDS)/level_shifter_third.spice: cells/level_shifter.spice
	@mkdir -p $(@D)
	awk '/^XMn[12] / && match($$0, / w=[0-9.]+u/) { \
	       width = substr($$0, RSTART + 3, RLENGTH - 4); \
	       $$0 = substr($$0, 1, RSTART) sprintf("w=%.4gu", width / 3) substr($$0, RSTART + RLENGTH); \
	       found++ } \
	     { print } \
	     END { exit found != 2 }' $< > $@ || { rm -f $@; exit 1; }
