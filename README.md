# RSSI integrator channel on IHP SG13G2

The channel measures the average current of a photodiode, from 20 nA to 6 uA
on four ranges, for an optical receiver. It is an auto-zeroed,
capacitive-feedback transimpedance amplifier in its AC-coupled single-ended
form. The photodiode bias node `det` is held at `vref` (1.0 V), the current
is integrated on 1, 2, 4 or 8 pF over a 2 us window of each 4 us frame, and
the change is passed through two clamped couplings and two PMOS source
followers to a held, buffered output for the ADC (2 pF). The feedback plates
and the 4 pF coupling capacitor sit on an internal node `fb` that `dsw` joins
to `det` only for the window, so the reset of the integrator never pulls on
the photodiode. A charge-injection test mode steps 0.5 pF by `vref` into
`det`, so that the gain of every range can be checked without light. A
SystemVerilog sequencer makes every phase from the 4 MHz clock, and a
real-number SystemVerilog model of the channel, fitted to the transistors at
each corner, runs with it. An overload guard holds `det` near `vref` when the
light is too strong for the range and flags the reading on `overrange`, and a
power-down input turns the bias off with `det` held, waking it before the
first frame. The integrator core is drawn, and every bench that runs it
simulates its extracted netlist.

```
                 vref            vref/vss
                  |                 |
                [rst]          [tp_hi/tp_lo]
                  |                 |
 photodiode --+-- det --||Ct 0.5 pF-+ tp
 1 pF, 10 G   |     |
              |   [dsw]      vref
              |     |         |
              |     |       [pre]
              |     |         |
              |     fb -------+---[short]---+
              |     |                       |
              |     +--||Cf (1,2,4,8 pF, switched bank)--+
              |     |                                    |
              |    ||Cc 4 pF                             |
              |     |             ctia_amp               |
              |     g ---[az]--- (150 uA, cascoded) ---- o ---||Cls 4 pF--- x ---SF1---[sample]--R--- h ---||C2 4 pF--- z ---SF2--- out
              |                                                             |                             |                |         |
              |                                                          [clamp]                        Ch 4 pF        [clamp_z]   2 pF ADC
  bias_mirror (5 uA in) -> vbp, vcp, vcn, off in power-down     rssi_sequencer (clk, rst_n, pd, range, test_en, over) -> level shifters -> switches, valid, overrange

  overload_guard: det more than about 45 mV below vref -> latch -> switch vref to det, trip (opens dsw, pulls x up), over -> sequencer
```

## Results

The table gives every row of the specification and the project's own rows,
from `signoff run signoff/rssi.toml` in `.ci/run` on a fresh clone
(2026-12-20), over the typical, slow and fast corners, with the integrator
core extracted (Magic's netlist with its parallel fingers merged) and the
other blocks as schematics (signoff labels such a run "schematic", because
not every block is drawn). The least and greatest value are over the corners
and, where the row asks for them, ranges, temperatures and 30 mismatch
samples; for the gain ratios the greatest is the mean plus 3 sigma.
`signoff run signoff/integrator_core.toml` signs the drawn core off alone:
DRC clean, LVS match and `core_gain` 72.49 to 73.21 dB extracted, SIGNOFF
PASS. The CI run of the present design on a fresh clone (2026-12-24), whose
core has taller substrate taps (design notes, section 8.5), gave every row
the status in the table, and no least or greatest value moved by more than
1.2 % (model_agreement's greatest, 2.728 to 2.76 mV) or, where the table
gives 0, by more than 0.0002.

| Row | Limit | Least | Greatest | Worst at | Status |
|---|---|---|---|---|---|
| gain, open-loop DC gain at mid-swing (dB) | at least 60 | 72.48 | 73.21 | fast | met on the schematic |
| detector_hold, `det` change over 1.5 V, 1 pF (mV) | at most 2 | 1.079 | 1.52 | fast | met on the schematic |
| pm_reset, phase margin in reset, each range (deg) | at least 45 | 48.19 | 55.16 | slow range_index=0 | met on the schematic |
| pm_integrate, phase margin in integration, each range (deg) | at least 45 | 69.68 | 80.59 | slow range_index=3 | met on the schematic |
| function_typical, charge gain error at `o` against the corner's own Cf, typical (%) | -3 to 3 | -0.564 | -0.564 | typical | met on the schematic |
| function, charge gain error at `o` against the corner's own Cf (%) | -3 to 3 | -0.665 | -0.484 | fast | met on the schematic |
| settling, held `out` at `valid` (mV) | at most 1.0 | 0.209 | 0.31 | fast | met on the schematic |
| inl, each range (% of full scale) | at most 1.0 | 0.0224 | 0.0607 | slow range_index=0 | met on the schematic |
| inl_stretch (% of full scale) | at most 0.3 | 0.0224 | 0.0607 | slow range_index=0 | met on the schematic (stretch) |
| test_step, test step against a dark frame, each range (%) | -2 to 2 | -0.525 | 0 | fast range_index=0 | met on the schematic |
| ratio_2to1, gain ratio 2:1, 3 sigma of 30 samples (%) | -1 to 1 | | 0.19323 | typical, 3sigma of 30 samples | met on the schematic |
| ratio_4to1, gain ratio 4:1, 3 sigma of 30 samples (%) | -1 to 1 | | 0.2416 | typical, 3sigma of 30 samples | met on the schematic |
| ratio_8to1, gain ratio 8:1, 3 sigma of 30 samples (%) | -1 to 1 | | 0.23298 | typical, 3sigma of 30 samples | met on the schematic |
| noise, 1 pF, 27 and 95 C, estimate (e-) | at most 1200 | 722.0 | 801.6 | typical temp=95 | met on the schematic |
| noise_stretch, 27 C, stretch (e-) | at most 800 | 722.0 | 722.0 | typical temp=27 | met on the schematic (stretch) |
| power, 3.3 V, 27 C (mW) | at most 1.0 | 0.79 | 0.79 | typical | met on the schematic |
| model_agreement, model against transistors at full scale (mV) | at most 10 | 1.362 | 2.728 | fast | met on the schematic |
| logic_bench, failures of the sequencer testbench | 0 | 0 | 0 | typical | met |
| logic_reset, unknown outputs after reset | 0 | 0 | 0 | typical | met |
| logic_route, violations after the OpenROAD flow | 0 | 0 | 0 | typical | met |
| logic_slack_slow, worst slack, slow library (ns) | at least 0 | 0.309 | 0.309 | typical | met |
| logic_slack_fast, worst slack, fast library (ns) | at least 0 | 0.101 | 0.101 | typical | met |
| core_area, core area, reported only (um²) | none | 43,388 | 43,388 | the bounding box of integrator_core | measured (stretch) |
| detector_hold_ranges, own row, `det` change at full scale, every range (mV) | at most 2 | 0.975 | 1.52 | fast range_index=0 | met on the schematic |
| detector_bias, own row, `det` from `vref` in the window, ranges 0 and 3 (mV) | at most 2 | 2.249 | 6.636 | fast range_index=3 | missed on the schematic |
| detector_bias_mismatch, own row, `det` from `vref`, range 3, 30 samples (mV) | at most 2 | 6.134 | 6.52 | typical range_index=3 sample 6 | missed on the schematic |
| detector_reset_kick, own row, `det` at the reset edges, range 3 (mV) | at most 2 | 6.005 | 6.344 | fast range_index=3 | missed on the schematic |
| detector_kick_dark, own row, `det` at the reset edges after a dark frame (mV) | at most 2 | 0.259 | 0.886 | fast range_index=0 | met on the schematic |
| amp_headroom, own row, PMOS source margin (mV) | at least 0 | 104.0 | 141.3 | slow | met on the schematic |
| function_out, own row, charge gain at `out` through 0.976 against the corner's own Cf (%) | -3 to 3 | -1.016 | -0.252 | fast | met on the schematic |
| first_frame_out, own row, first reading under `valid` against the corner's own Cf (%) | -3 to 3 | -1.016 | -0.252 | fast | met on the schematic |
| function_low, own row, 20 nA on range 0 against the corner's own Cf (%) | -3 to 3 | -1.056 | 0.144 | fast | met on the schematic |
| out_hold, own row, `out` 20 ns after `valid` falls (mV) | at most 1 | 0 | 0.001 | typical | met on the schematic |
| pd_current, own row, power-down current, 27 C (nA) | at most 1000 | 37.35 | 37.35 | typical | met on the schematic |
| pd_current_hot, own row, power-down current, 95 C (nA) | at most 1000 | 53.38 | 53.38 | typical temp=95 | met on the schematic |
| pd_det, own row, `det` in power-down (mV) | at most 2 | 1.084 | 1.623 | fast | met on the schematic |
| wake_error, own row, first reading after `pd` falls (mV) | at most 1 | 0.425 | 0.751 | fast | met on the schematic |
| wake_frames, own row, `pd` falling to the first `valid` (frames) | at most 10 | 2.454 | 2.454 | typical | met on the schematic |
| reset_in_window, own row, `det` after `rst_n` falls in a window (mV) | at most 2 | 0.791 | 1.019 | fast | met on the schematic |
| window_slope, own row, ramps across the window (%) | -1 to 1 | -0.356 | -0.0898 | slow | met on the schematic |
| test_step_out, own row, test step at `out` through 0.976 (%) | -2 to 2 | -0.59 | 0.174 | fast range_index=0 | met on the schematic |
| test_det_dip, own row, `det` during the test step (mV) | at most 5 | 0.891 | 1.558 | fast range_index=0 | met on the schematic |
| guard_test, own row, guard trips in test frames | 0 | 0 | 0 | typical range_index=0 | met on the schematic |
| guard_full_scale, own row, guard trips at full scale | 0 | 0 | 0 | typical range_index=0 | met on the schematic |
| guard_mismatch, own row, guard trips, range 3, 30 samples | 0 | 0 | 0 | typical range_index=3 sample 1 | met on the schematic |
| guard_arm_lag, own row, `arm` after the reference switch's gate (ns) | at least 0 | 33.13 | 94.24 | fast range_index=0 | met on the schematic |
| guard_trip_point, own row, guard trip point below `vref` (mV) | 30 to 60 | 40.50 | 48.50 | fast | met on the schematic |
| guard_trip_mismatch, own row, trip point, mean -/+ 3 sigma of 30 samples (mV) | 30 to 60 | 35.45 | 53.88 | typical, 3sigma of 30 samples | met on the schematic |
| guard_response, own row, guard response (ns) | at most 30 | 14.87 | 14.99 | slow | met on the schematic |
| guard_flag, own row, wrong `over` levels | 0 | 0 | 0 | typical | met on the schematic |
| guard_det_load, own row, guard's capacitance on `det` (fF) | at most 20 | 15.48 | 17.26 | fast | met on the schematic |
| guard_leakage, own row, guard's leakage into `det` (pA) | at most 1 | 5.97e-05 | 0.0112 | fast | met on the schematic |
| guard_current, own row, guard's supply current (uA) | at most 20 | 15.66 | 16.16 | fast | met on the schematic |
| overload_flag, own row, wrong `overrange` flags | 0 | 0 | 0 | typical range_index=0 | met on the schematic |
| overload_det, own row, `det` below `vref` up to 4 x full scale (mV) | at most 200 | 56.89 | 70.28 | slow range_index=3 | met on the schematic |
| overload_det_far, own row, lowest `det` at 10 x full scale (V) | at least 0.5 | 0.914 | 0.938 | slow range_index=0 | met on the schematic |
| overload_held, own row, overloaded held change over full scale's (mV) | at least 0 | 619.7 | 1,043 | slow range_index=0 | met on the schematic |
| overload_recovery, own row, half scale after the overloads (mV) | at most 1 | 0.001 | 0.49 | slow range_index=3 | met on the schematic |

The photodiode bias holds within 2 mV in the dark (0.06 mV in the window, up
to 1.06 mV for about 3 ns at the `x` clamp's release) but not at full scale:
6.18 to 6.64 mV on range 3 and 2.25 to 2.78 mV on range 0 over the corners,
by the photocurrent's drop in the reference path and the
amplifier's output current over its gm. Three recorded attempts are in
`records/attempts/` and the design notes, sections 6.1 and 6.2, and the
three rows carry `out_of_reach` and stay in `signoff/pending` with their best
figures. The noise figure is an estimate from `.noise` plus the kT/C of every
reset and hold capacitor, because ngspice has no periodic noise analysis and
its devices are silent in transient. Of the planted faults, `cascode_bias`
is not caught by the gain row and is caught by the headroom row
(`cascode_headroom`), `bank_units` is caught by the test step,
`guard_inputs` (the guard's comparator inputs swapped) by the trip-point
row, `late_sample` by the sequencer's testbench, and the layout fault
`layout_group` by LVS of the drawn core. `signoff/pending` lists every miss,
and CI prints that list. The datasheet is `doc/datasheet.rst`, the design
notes are `doc/design_notes.rst` and the review tables are
`doc/design_review.rst`.

## Use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with
XSPICE and `d_cosim`, Icarus Verilog, KLayout, Magic, Netgen, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make, and
`signoff`, the project's sign-off command. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

On a fresh machine, the channel at the typical corner, with a plot of its
frames in `build/channel_frame.png`:

    python3 -m venv build/venv && build/venv/bin/python -m pip install -r requirements.txt && PATH="$PWD/build/venv/bin:$PATH" make channel

The tests (unit tests of the measurement code, then `signoff run` whole on
each configuration in `signoff/`):

    python3 -m venv build/venv && build/venv/bin/python -m pip install -r requirements.txt && PATH="$PWD/build/venv/bin:$PATH" make test

`.ci/run` installs the Debian packages it needs, runs the second command
and prints `signoff/pending`. On a fresh clone with 8 cores it took 55.5 min
and 303 min of CPU (2026-12-20), over the aim of about 180 min, which
`signoff/pending` lists. `make layout` draws the core into
`build/gds/integrator_core.gds`, `make layout-net` extracts it with Magic
and merges its parallel fingers into the netlist that the benches simulate,
`make logic` runs the sequencer's
testbenches, `make flow` takes the sequencer through the OpenROAD flow
(`$FLOW_HOME`), `make figures` redraws the frame timing, and `make overload-figure` the
overload transfer. `make records`
runs the recorded runs and `make sweeps` the model's sweeps, which CI does
not run, into `build/records/` and `build/sweeps/`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the channel top `rssi_channel` |
| `rtl/` | the sequencer and its `d_cosim` wrapper |
| `model/` | the real-number model of the channel and its Icarus tops |
| `tb/` | the sequencer's testbench and reset test |
| `flow/` | the OpenROAD flow of the sequencer: configuration, constraints, script |
| `benches/` | ngspice decks, one a bench, and their shared stimuli |
| `layout/` | the layout script of the integrator core, its measure of the distance from each diffusion to a tie, and the finger merge of its extraction |
| `rssi/` | measurement code that the benches' post scripts run |
| `signoff/` | the configurations, the locked limits and the pending list |
| `records/` | configurations of the recorded runs, off the sign-off corners |
| `tests/` | unit tests, and planted faults in `tests/faults/` |
| `doc/` | datasheet, design notes, review table and plots |
