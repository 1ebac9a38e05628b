.. ---------------------------------------------------------------------------
.. design_review.rst
.. Review findings of the plan and the runs that cover them
.. ---------------------------------------------------------------------------

Design review
=============

1 Findings of the plan
----------------------

The plan was reviewed before any circuit was designed, by reviewers who had
only the requirements and the plan. Each finding below has a failing case,
a severity, the fix carried in the plan, and the run that now covers it with
its result. Results are from schematic runs of ``signoff run
signoff/rssi.toml`` (typical, slow and fast corners) unless noted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - DR1
     - A 20 uA amplifier sourcing the ramp current of about 12 pF held ``det``
       20 to 40 mV low through the window.
     - high
     - 150 uA amplifier, unselected groups parked on ``vref``, clamp half a
       cycle after the reference release.
     - ``integrate`` at every corner: 0.78 to 1.50 mV on the 1 pF range
       (limit 2 mV). ``gain_ratio`` and ``power`` as listed in the README.
   * - DR2
     - With reset only from 0 to 1 us, ``o`` integrated to its rail after
       the sample and ``det`` fell 65 to 400 mV.
     - medium
     - ``az``, ``rst`` and ``tp_hi`` held from 3.25 us to the next window.
     - ``channel`` prints ``o`` at the sample (1.92 to 1.97 V at 3/4 of
       full scale) and the lowest ``det`` after it: about 0.82 V while ``o``
       falls at the reset edge, back within 2 mV of its held level 36 to
       42 ns later (``det_glitch_ns``), and held from then on.
   * - DR3
     - ``o`` budgeted at 1.5 V reaches the PMOS load's triode region at ss
       with capacitors at -10 %.
     - high
     - Clamp half a cycle after the reference release, ``o`` budgeted at
       Veq + 1.7 V.
     - Recorded run DR3 (design notes, section 7): ``o`` at 2.64 V at the
       full-scale sample, ``out`` at 2.48 V, SF2's source 0.52 V above its
       drain, INL 0.090 and 0.100 % on ranges 0 and 3, core extracted.
   * - DR4
     - Two PMOS followers from one clamp did not fit at the slow corner.
     - medium
     - Second clamped coupling (C2, ``z``) ahead of SF2.
     - ``linearity`` prints the source-drain voltage of SF2's source at the
       full-scale point (``sf2_source_vsd``): 0.85 V at the slow corner,
       1.14 V typical, 1.41 V fast, on every range.
   * - DR5
     - With a chain gain below 1 a function row at ``out`` failed, and one
       at ``o`` left ``out`` unjudged.
     - medium
     - ``charge_gain_error_pct`` at ``o``, chain gain printed beside it.
     - ``channel`` prints ``chain_gain``: 0.964 to 0.966 over the corners.
   * - DR6
     - The test plate released inside the window added pedestal and kT/C.
     - low
     - ``tp_hi`` released with the reference switch.
     - ``noise`` prints ``term_test_plate_electrons`` at 27 and 95 C (10 and
       32 e-).
   * - DR7
     - A marginal level shifter at VDDA 3.6 V, VDDD 1.08 V, -40 C never
       flips, and with ``vddd`` absent ``tp_hi`` and ``tp_lo`` could short
       ``vref``.
     - medium
     - Three times margin at the slow corner, outputs low without ``vddd``.
     - Recorded runs DR7 (design notes, section 7): at sf, 3.6 V, 1.08 V,
       -40 C every one of 45 driver edges flips, also with the pull-downs at
       a third of their width; a power-up with ``vddd`` at 0 keeps every
       shifter output at or below 0.14 V and the ``dsw`` gate at or below
       33 mV.
   * - DR8
     - Above about four times full scale on range 3 the held change folds
       back.
     - medium
     - None inside the specification. An overrange flag is planned.
     - Recorded run DR8 (design notes, section 7): ``out`` reads 96 mV
       (typical) and 82 mV (slow) less at 8 times than at 4 times full
       scale, and the next frame reads within 0.53 mV of the same frame
       before the overload.
   * - DR9
     - ``valid`` was high after reset before any sample.
     - medium
     - ``valid`` low until the first complete window has been sampled.
     - ``channel``: ``valid`` stays at 0 until the first sample
       (``valid_before_first_sample``) and rises 123 ns after it.
   * - DR10
     - A gain-ratio sample on the whole channel cost 90 s, so CI overran.
     - medium
     - Gain-ratio bench on the core with drivers, bias and next stage.
     - CPU time in the design notes: ``channel`` 46 s, one ``gain_ratio``
       sample 33 s (over the 20 s aimed at).
   * - DR11
     - Test-plate kT/C, unsettled reset noise and bias-mirror noise were
       missing from the noise estimate.
     - low
     - Bias lines filtered, targets restated.
     - ``noise`` prints every term at 27 and 95 C.
   * - DR12
     - The fall of ``o`` at reset drove ``x`` below ``vss`` across the
       clamp resistor.
     - medium
     - ``x`` clamp from 3.5 us, ``z`` clamped before ``h`` tracks.
     - ``channel`` prints the lowest ``x`` and ``z`` over a full-scale frame:
       -0.20 and -0.14 V typical, -0.19 and -0.11 V slow, -0.21 and
       -0.16 V fast.

2 Second review
---------------

A second reading of the plan gave five cases, each worked by hand. They are
entered here with what the first transistor cut showed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - After a full-scale frame the ``z`` clamp pulls the floating ``h`` down,
       and a 200 ns sample time constant leaves 115 mV in the next frame.
     - high
     - SF1 widened to 80 um and the sample resistor kept at 0.84 kOhm, so
       ``h`` settles before the ``z`` clamp opens. ``linearity`` runs its
       currents in the order 8, 1, 6, 3, 4, 7, 2, 5 eighths.
     - Block run: a dark frame after a bright one reads 0.24 mV low.
       ``linearity`` INL at most 0.07 % over corners and ranges.
   * - R2
     - Auto-zero kT/C on the gate is amplified and survives the slow ``x``
       clamp, and the noise estimate left it out.
     - high
     - ``x`` clamp cut to 25 ns. The estimate adds the auto-zero, reference
       and test-plate kT/C through the transfer of a 1 fC charge to ``out``.
     - ``noise``: the auto-zero term is 83 e- at 27 C and 621 e- at 95 C,
       total 625 and 933 e- (limit 1200).
   * - R3
     - On range 3 at full scale the amplifier carries 6 uA through Cf, and
       ``det`` moves more than on the 1 pF range that alone is checked.
     - medium
     - Own row ``detector_hold_ranges`` on all four ranges.
     - ``integrate``: 1.54 mV at the fast corner on range 3.
   * - R4
     - Function and test-step rows read ``o``, so a gain error between ``o``
       and ``out`` passes.
     - medium
     - Own rows ``function_out`` and ``test_step_out`` read ``out`` against
       one stated output-path gain of 0.97.
     - ``channel`` and ``test_mode`` as listed in the README.
   * - R5
     - Separately synchronised range bits can select a range never asked
       for.
     - medium
     - The range and test requests are taken only when the last two
       synchronised samples agree, otherwise the old range is kept.
     - ``sequencer_bench``: 48 requests changed with the bits 10 to 240 ns
       apart, from 1.25 us before to 0.19 us after the taking edge; 31 kept
       the old range, 17 took the new, none took a third (row
       ``logic_bench``, 0 failures).

3 Review of the first cut
-------------------------

The first transistor cut was read as netlists and waveforms, and each
finding is entered below with the run or test that now covers it. Results
are from ``signoff run signoff/rssi.toml`` in ``.ci/run`` on a fresh clone
(2026-12-20), over the typical, slow and fast corners with the core
extracted and the other blocks as schematics, unless noted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Run or test and result
   * - F1
     - ``det`` sat 8.4 mV below ``vref`` through the window on range 3 at
       full scale and 1.4 mV above it in the dark (the reference switch's
       drop stored on Cc, and the auto-zero dummies turning on early).
     - high
     - Reference switch 20 um (about 100 Ohm), dummies driven from the
       switch's own gate through a local inverter, Cc 4 pF. Range 3 at full
       scale is out of reach within the power limit (design notes, 6.1).
     - Own rows ``detector_bias`` (ranges 0 and 3) and
       ``detector_bias_mismatch`` (30 samples): range 0 and 3 in the dark 0.06 to 0.11 mV; range 0 at full scale 1.99 (slow), 2.09 (typical) and 2.31 mV (fast); range 3 at full scale 5.94 to 6.16 mV, missed and pending; 30 samples 5.82 to 6.09 mV, missed and pending.
   * - F2
     - Each reset edge pulled ``det`` by -150 to -450 mV for about 40 ns
       through Cf.
     - high
     - Feedback plates and Cc on an internal node ``fb``, shorted to ``o``
       and recharged from ``vref`` while ``det`` is held alone. Slow,
       ordered gates on the detector switches.
     - Own row ``detector_reset_kick`` (range 3 at full scale): 6.00 to 6.23 mV, missed and pending: the largest distance is the window's own offset at the sample opening, not an edge.
       ``integrate`` prints the edges after a dark frame
       (``dark_kick_mv``): 0.25 to 0.89 mV (range 0 to 3, every corner), against -150 to -450 mV before.
   * - F3
     - The first frame after reset read 6 % high under ``valid``.
     - medium
     - ``sample`` asserted in the reset state, and ``valid`` held low until
       a window on the requested range has been sampled.
     - Own row ``first_frame_out``: -0.68 to -0.32 %, met. ``channel`` prints frame 0
       (``frame0_out_error_pct``): -0.67 to -0.32 %, with ``valid`` low.
   * - F9
     - ``valid`` fell on the edge that closed the ``z`` clamp.
     - high
     - ``valid`` ends 125 ns before the ``z`` clamp closes.
     - Own row ``out_hold``: 0 to 0.001 mV, met, against 48 mV before.
   * - F4
     - The hold lagged ``o`` by about 40 ns, 2 % of the window.
     - medium
     - The ``z`` clamp opens a half cycle after the ``x`` clamp, SF1 at
       20 uA. About 0.5 % of stretch remains for a ramp, stated in the
       datasheet.
     - ``channel`` prints ``chain_gain``: 0.987 to 0.988.
   * - F5
     - No row read the channel below 1/8 of full scale.
     - medium
     - Own row at 20 nA.
     - Own row ``function_low``: -0.56 to +0.08 %, met. A run with the simulator's default
       abstol is in the design notes.
   * - F6
     - The cascode slip left the gain at 66 dB, above its limit.
     - medium
     - Own headroom row, and a second entry of the same fault aimed at it.
     - Own row ``amp_headroom``: 105 (slow) to 141 mV (fast), met; with the slip -83 to -66 mV. Faults ``cascode_headroom``
       (caught) and ``cascode_bias`` on the gain row (listed miss).
   * - F7
     - The auto-zero noise term grew sevenfold from 27 to 95 C.
     - low
     - The ``x`` clamp opens with the reference switch and the ``z`` clamp
       250 ns later. Cause in the design notes, 6.8.
     - ``noise`` prints every term: ``auto_zero`` 10 e- at 27 C and 26 e- at 95 C (83 and 621 e- before); total 661 and 736 e-, met.
   * - F10
     - The level shifter's slow edge turned the auto-zero dummies on before
       the switch opened.
     - high
     - Dummies driven from the switch's own gate through a local inverter.
     - ``integrate``, dark window: ``det`` 0.06 to 0.11 mV from ``vref`` in the dark window (1.4 mV before).
   * - F11
     - The largest swing (ss, 3.0 V, -40 C, MIM -10 %) was outside the
       stated output range.
     - low
     - Output range restated from the recorded run.
     - Recorded run DR3 in the design notes, section 7.
   * - F8
     - ``.ci/run`` used ``make`` without installing it, and the README's
       set-up was not the one CI runs.
     - low
     - ``.ci/run`` installs ``make`` and runs the README's two commands in a
       virtual environment.
     - ``.ci/run`` on a fresh clone.

4 Review of the changed reset sequence
--------------------------------------

The changed core and frame timing were given, with the specification, to a
reviewer who had no part in them, before they were built. The review worked
every edge of the new sequence through at the corners and ran scratch copies
of the prototype. Its faults are entered below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Run or test and result
   * - C1
     - The hand-over of ``det`` from the loop to the reference switch moved
       ``det`` by up to 3.9 mV at the fast corner, dark, through the
       reference switch's dummy and gate charge.
     - medium
     - Dummy removed, ``dsw`` delayed about 40 ns behind the reference
       switch, slower gates (design notes, 6.2).
     - ``integrate`` prints ``dark_kick_mv``: 0.25 (slow) to 0.89 mV (fast), against 3.9 mV in the review's prototype.
   * - C2
     - The first valid reading after reset ran on range 0 with no test plate,
       whatever the pins asked.
     - medium
     - ``valid`` waits for the first window after a range and mode have
       been taken.
     - Own row ``first_frame_out`` reads the first frame under ``valid``:
       -0.68 to -0.32 %, met.
   * - C3
     - The reset loop was measured only before the auto-zero release. With
       ``fb`` shorted to ``o`` and ``x`` floating, the margin is near 50 deg.
     - medium
     - The ``stability`` bench runs four reset states and reports the worst.
     - Row ``pm_reset``: 48.2 (slow, range 0) to 55.2 deg, met; the crossed corners of the design notes, section 7, go down to 46.2 deg.
   * - C4
     - The plan's reason for the range 3 offset being out of reach did not
       match its own waveforms: part of it is switch and source drop.
     - medium
     - The offset is split into its parts and the power argument redone
       (design notes, 6.1).
     - Own row ``detector_bias`` stays pending with its best figure.
   * - C5
     - A reset asserted inside the window closes the auto-zero switch with
       ``dsw`` still on, and ``det`` falls 639 mV for 70 ns.
     - low
     - None: the reset is for power-up and test, and the datasheet says so.
     - A review run only.
   * - C6
     - The recharge of ``fb`` pulls the ``vref`` node down by up to 1.8 mV
       at the fast corner, and ``det`` follows it.
     - low
     - None: ``det`` stays within 0.6 mV of the ``vref`` pin, and the
       datasheet gives the load on ``vref``.
     - ``integrate`` prints ``vref_dip_mv``: 1.0 (slow) to 1.9 mV (fast).
   * - C7
     - The hold's lag is longer while ``z`` is clamped, which stretches the
       window for a ramp by about 1 %, but not a test step.
     - low
     - SF1 at 20 uA halves the stretch. One output-path gain of 0.985 is
       stated between the two.
     - ``function_out`` and ``test_step_out``: -0.68 to -0.32 % and 0.21 to 0.54 %, met.

5 Review of the built channel
-----------------------------

The built channel, with the core extracted, was read as netlists and
waveforms and run with an independent deck, and the plan's new section on
the overload guard and power-down was given with the specification to one
fresh reviewer. Each finding is entered below with its fix and the run that
now covers it. Results are from ``signoff run signoff/rssi.toml`` in
``.ci/run`` on a fresh clone (2026-12-20) over the typical, slow and fast
corners with the core extracted and the other blocks as schematics, unless
noted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Run or test and result
   * - B1
     - A current ramping from 0.05 to 1.45 uA across the window on range 1
       read 2.8 % low and the reverse ramp 3.4 % high, because both ends of
       the window were read through the hold's lag.
     - medium
     - The ``z`` clamp lets go at 1.125 us while ``x`` is still clamped,
       the ``x`` clamp's release opens the window at 1.25 us, and the
       sample line is delayed by the hold's lag (design notes, 10.1).
     - Own row ``window_slope``: -0.36 to -0.09 %, met (-2.47 / +2.60 % before,
       typical).
   * - B2
     - The test step read 0.7 to 1.5 % above Ct*vref/Cf at ``o``, cause
       unknown.
     - medium
     - The plate switch's channel charge at turn-off, inside the window at
       full gate drive, landed on the plate (1.3 % on range 0). The switch
       is driven at a mirror level and turns off after the window (design
       notes, 10.2).
     - Row ``test_step``: -0.52 to 0.00 %, met.
   * - B3
     - A reset inside the window moved ``det`` by 639 mV.
     - medium
     - The sequencer's hold: ``rst`` at once, ``az``, ``short``, ``tp_hi``
       and the ``x`` clamp two rising edges later (design notes, 10.4).
     - Own row ``reset_in_window``: 0.79 to 1.02 mV, met.
   * - B4
     - The repaired reset kick after a dark frame was printed but gated by
       no row.
     - low
     - Own row.
     - Own row ``detector_kick_dark``: 0.26 to 0.89 mV, met.
   * - B5
     - Closing the auto-zero switch on the synchroniser's first edge came
       before ``dsw`` had opened, the reset state's ``tp_hi`` put 0.5 pC
       onto ``det`` in a test frame, and a power-down that removed the bias
       at once left ``det`` unheld.
     - high
     - The hold above; the bias is turned off on the sixth rising edge of
       pd, once ``rst`` holds ``det``.
     - ``reset_in_window`` in a test frame, ``pd_det`` (1.08 to 1.62 mV, met),
       and the sequencer's testbench, which checks every held output at
       every edge of a reset and a power-down (row ``logic_bench``, 0
       failures).
   * - B6
     - The test plate's 4 ns fall dipped ``det`` by 86 to 106 mV in every
       test frame, past the guard's trip point.
     - high
     - Plate pull-down of about 1 uA, slow return (design notes, 10.3).
     - Own row ``test_det_dip``: 0.89 to 1.56 mV, met (85.7 to 105.2 mV before,
       typical); own row ``guard_test``: 0 trips.
   * - B7
     - ``overrange`` would miss trips in the last 0.5 us of the window.
     - medium
     - The latch holds until ``rst`` conducts, and the sequencer takes
       ``over`` at the window's end and shows it with ``valid``.
     - ``sequencer_bench``: trips 250 and 51 ns before the window's end
       are flagged; own row ``overload_flag``: 0 wrong flags.
   * - B8
     - A latch cleared by the level-shifted ``rst`` let go of ``det``
       before the reference switch conducted.
     - medium
     - ``arm`` lags the reference switch's own gate.
     - Own row ``guard_arm_lag``: 33 to 94 ns, met; own rows
       ``overload_det`` (56.9 to 70.3 mV) and ``overload_det_far``
       (0.914 to 0.938 V), met.
   * - B9
     - With ``det`` on ``vref`` the loop is open, and a guarded reading
       could fall below full scale.
     - low
     - A trip opens ``dsw``, and also pulls ``x`` up once its clamp is
       open, because at 10 times full scale ``o`` reaches its top before
       the window opens (design notes, 10.5).
     - Own row ``overload_held``: 620 to 1043 mV, met.
   * - B10
     - Sinking the bias input in power-down still took 5 uA from the
       source.
     - low
     - The bias input is opened by a series switch.
     - Own rows ``pd_current`` and ``pd_current_hot``: 37 nA at 27 C and
       53 nA at 95 C, met.
   * - B11
     - The plan gave ``det``'s fall in overload as 50 mV/ns.
     - correction
     - 5.6 mV/ns at 10 times full scale on range 3; the guard's response
       budget is 30 ns.
     - Own row ``guard_response``: 14.9 to 15.0 ns, met.
   * - B12
     - The charge-gain figures did not name their reference, the corner's
       own Cf; against the nominal 1 pF they follow the MIM's spread
       inversely.
     - correction
     - Datasheet and README name it.
     - Found after this review, in runs outside CI; documents only.
   * - B13
     - Parts of the N+ Activ of M1, M2 and the bank's largest switch lay
       21.3, 22.7 and 20.4 um from the nearest substrate tie, beyond the
       20 um of the kit's rule LU.b; the kit's KLayout deck flags only an
       Activ with no part within that reach.
     - medium
     - Taps the height of the amplifier's two rows, an 8 um tap in the
       bank, and a measure in the layout script that stops above 20 um
       (design notes, 8.5).
     - Found after this review, by a KLayout check of the rule outside CI.
       ``make layout``: at most 19.24 um in the substrate and 15.21 um in
       an NWell; ``tests/test_tie_reach.py``.

6 Review of the overload guard, power-down, hold and window as built
--------------------------------------------------------------------

The built guard, power-down, hold path and window were given, with the
plan and the specification, to a reviewer who had no part in them. The
review worked resets and power-downs at every moment of the frame through
the sequencer and the bank, and ran scratch copies of the benches and the
channel. Its faults are entered below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Run or test and result
   * - G1
     - The ``window`` bench still gave the channel its former ports and
       could not run, so ``window_slope`` was unmeasured.
     - high
     - Ports added.
     - ``window`` runs at every corner in CI.
   * - G2
     - The ``guard`` bench gave the bias mirror its former ports, so seven
       guard rows were unmeasured.
     - high
     - Ports added.
     - ``guard`` runs at every corner and 30 samples in CI.
   * - G3
     - A hold dropped the range lines at once, the park switches closed
       before the select switches opened, and ``det`` reached -157 mV on
       range 3 and -46 mV on range 1 (review decks).
     - high
     - Range lines rise slowly and fall fast, so select and park break
       before make, and parking comes about 100 ns after a hold (design
       notes, 10.4).
     - Scratch deck, a hold inside the window at 3/4 of full scale on
       range 3 (typical): ``det`` 5.9 mV from ``vref``, of which 4.4 mV is
       the window's own offset, against 198 mV before; own row
       ``reset_in_window`` (range 0): 0.79 to 1.02 mV, met.
   * - G4
     - A reset while asleep turned the bias on at once and skipped the
       wake, so the first valid reading came from a bias at about 30 % of
       its current; pd with rst_n low never slept; a power-up gave no wake.
     - high
     - The bias sleeps on pd alone, and every release, power-up included,
       shorts the bias filter and waits for it.
     - ``sequencer_bench`` covers a reset while asleep and pd while reset;
       own rows ``wake_error`` (0.425 to 0.751 mV) and ``wake_frames``
       (2.45), met.
   * - G5
     - A hold between 1.0 and 1.25 us opened the closed ``x`` clamp, and
       ``x`` fell to -0.57 V when ``az`` returned ``o``.
     - low
     - The ``x`` clamp closes with ``az``, two rising edges after the
       hold; without its series resistor the fall of ``o`` moves ``x`` by
       about 0.14 V. Closed at once, as first repaired, it pulled ``x``,
       and through Cls ``o`` and ``det``, down inside a window (``pd_det``
       103 to 113 mV, ``reset_in_window`` 67 to 77 mV; design notes, 10.4).
     - ``sequencer_bench`` checks the clamp at every held edge; own rows
       ``reset_in_window`` and ``pd_det`` above.
   * - G6
     - Light above about 13 times full scale on range 0 trips the guard
       while the ``x`` clamp is closed, and the pull-up fought the clamp
       (0.36 mA for up to 180 ns).
     - low
     - The pull-up waits for the clamp to open.
     - Own row ``overload_held`` at 10 times full scale.
