#!/bin/sh
# ----------------------------------------------------------------------------
# run_bench.sh
# Builds and runs one sequencer testbench in Icarus
# ----------------------------------------------------------------------------

# Run from the project's root. The run folder is $SIGNOFF_DIR under
# signoff, else build/tb/BENCH.
set -eu

bench=$1
run=${SIGNOFF_DIR:-build/tb/$bench}
sources="tb/$bench.sv rtl/rssi_sequencer.sv"

case $bench in
  sequencer_bench) sources="$sources model/rssi_channel_model.sv" ;;
esac

mkdir -p "$run"
iverilog -g2012 -Wall -s "$bench" -o "$run/$bench.vvp" $sources
vvp -n -l "$run/$bench.log" "$run/$bench.vvp"
