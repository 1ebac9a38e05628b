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
core extracted and the other blocks as schematics (signoff labels such a run
"schematic", because not every block is drawn). The least and greatest value
are over the corners and, where the row asks for them, ranges, temperatures
and 30 mismatch samples. `signoff run signoff/integrator_core.toml` signs
the drawn core off alone: DRC clean, LVS match and `core_gain` 72.49 to
73.21 dB extracted, SIGNOFF PASS.

| Row | Limit | Least | Greatest | Worst at | Status |
|---|---|---|---|---|---|
| gain, open-loop DC gain at mid-swing (dB) | at least 60 | 72.49 | 73.21 | fast | met, core extracted |
| detector_hold, `det` change over 1.5 V, 1 pF (mV) | at most 2 | 0.99 | 1.03 | fast | met, core extracted |
| pm_reset, phase margin in reset, each range (deg) | at least 45 | 48.2 | 55.2 | slow, range 0 | met, schematic of the core's network |
| pm_integrate, phase margin in integration, each range (deg) | at least 45 | 69.7 | 80.6 | slow, range 3 | met, schematic of the core's network |
| function_typical, charge gain error at `o` (%) | -3 to 3 | -0.72 | -0.72 | typical | met, core extracted |
| function, charge gain error at `o` (%) | -3 to 3 | -0.86 | -0.62 | fast | met, core extracted |
| settling, held `out` at `valid` (mV) | at most 1 | 0.235 | 0.346 | fast | met, core extracted |
| inl, each range (% of full scale) | at most 1 | 0.062 | 0.113 | slow, range 0 | met, core extracted |
| inl_stretch (% of full scale) | at most 0.3 | 0.062 | 0.113 | slow, range 0 | met, core extracted |
| test_step, against a dark frame, each range (%) | -2 to 2 | 0.70 | 1.50 | fast, range 3 | met, core extracted |
| ratio_2to1, 3 sigma of 30 samples (%) | -1 to 1 | | 0.24 | typical | met, core extracted |
| ratio_4to1, 3 sigma of 30 samples (%) | -1 to 1 | | 0.34 | typical | met, core extracted |
| ratio_8to1, 3 sigma of 30 samples (%) | -1 to 1 | | 0.34 | typical | met, core extracted |
| noise, 1 pF, 27 and 95 C, estimate (e-) | at most 1200 | 661 | 736 | 95 C | met, core extracted |
| noise_stretch, 27 C, estimate (e-) | at most 800 | 661 | 661 | 27 C | met, core extracted |
| power, 3.3 V, 27 C (mW) | at most 1.0 | 0.738 | 0.738 | typical | met, core extracted |
| core_area, reported only (um²) | none | 43,388 | 43,388 | | drawn core |
| model_agreement, model against transistors at full scale (mV) | at most 10 | 2.99 | 4.10 | fast | met, core extracted |
| logic_bench, failures of the sequencer testbench | 0 | 0 | 0 | | met, Icarus |
| logic_reset, unknown outputs after reset | 0 | 0 | 0 | | met, Icarus |
| logic_route, violations after the OpenROAD flow | 0 | 0 | 0 | | met |
| logic_slack_slow, worst of setup and hold, 5 % derate (ns) | at least 0 | +0.320 | +0.320 | hold | met, kit's slow library |
| logic_slack_fast, worst of setup and hold, 5 % derate (ns) | at least 0 | +0.101 | +0.101 | hold | met, kit's fast library |
| detector_hold_ranges, own row, every range (mV) | at most 2 | 0.99 | 1.14 | fast, range 3 | met, core extracted |
| detector_bias, own row, dark and full scale, ranges 0 and 3 (mV) | at most 2 | 1.99 | 6.16 | fast, range 3 | missed, pending |
| detector_bias_mismatch, own row, range 3, 30 samples (mV) | at most 2 | 5.82 | 6.09 | typical | missed, pending |
| detector_reset_kick, own row, range 3 (mV) | at most 2 | 6.00 | 6.23 | fast | missed, pending |
| amp_headroom, own row, PMOS source margin (mV) | at least 0 | 105 | 141 | slow | met, core extracted |
| function_out, own row, at `out` through 0.985 (%) | -3 to 3 | -0.68 | -0.32 | fast | met, core extracted |
| first_frame_out, own row, first reading under `valid` (%) | -3 to 3 | -0.68 | -0.32 | fast | met, core extracted |
| function_low, own row, 20 nA on range 0 (%) | -3 to 3 | -0.56 | +0.08 | fast | met, core extracted |
| out_hold, own row, 20 ns after `valid` falls (mV) | at most 1 | 0 | 0.001 | fast | met, core extracted |
| test_step_out, own row, at `out` through 0.985 (%) | -2 to 2 | 0.21 | 0.54 | typical, range 3 | met, core extracted |

The photodiode bias holds within 2 mV in the dark (@DARK@ mV) but not at
full scale on range 3 (@R3BIAS@ mV) and, at the fast corner, not on range 0
(@R0BIAS@ mV), by the photocurrent's drop in the reference path and the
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
and prints `signoff/pending`. `make layout` draws the core into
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
| `layout/` | the layout script of the integrator core and the finger merge of its extraction |
| `rssi/` | measurement code that the benches' post scripts run |
| `signoff/` | the configurations, the locked limits and the pending list |
| `records/` | configurations of the recorded runs, off the sign-off corners |
| `tests/` | unit tests, and planted faults in `tests/faults/` |
| `doc/` | datasheet, design notes, review table and plots |
