.. ---------------------------------------------------------------------------
.. design_notes.rst
.. Design failures met, their causes and fixes
.. ---------------------------------------------------------------------------

Design notes
============

Each note gives a failure met while the channel was built and repaired, its
cause and its fix. Sections 1 to 5 are from the first transistor-level cut
and its schematic runs, section 6 from the repair of that cut, section 7 from
the recorded runs, section 8 from the drawing of the core, section 9 from
the model and the sequencer, and section 10 from the overload guard, the
power-down and the repairs that followed the review of the built channel.
Figures are from runs of the named bench at the typical corner unless
another corner is named, and each note says whether the core was schematic
or extracted.

1 Amplifier
-----------

1.1 Input transconductance short of the plan
   The plan asks for 3.5 mS at 95 C. The input device (200/0.45 um, 20
   fingers, 150 uA) gives 2.74 mS typical and 2.38 mS at the fast corner
   (ff, 95 C). At 150 uA the weak-inversion limit is about 3.6 mS and needs
   millimetre widths, while a 400 um device gives only 2.78 mS with twice the
   gate capacitance. The figure that sets the bias hold is (Cc+Cg)/gm, which
   is nearly the same for every width, so the 200 um device was kept. The
   ``integrate`` bench still holds ``det`` within 1.09 mV typical on the 1 pF
   range and within 1.54 mV at the fast corner on range 3, inside the 2 mV
   limit.

1.2 Equilibrium voltage lower than planned
   Veq is 0.67 V typical, 0.78 V slow and 0.56 V fast, not 0.8 to 0.92 V.
   This gives more swing at the top of ``o``, but the ``o``-side transmission
   gates of the bank must pass down to 0.56 V. Their NMOS halves are sized
   for that end.

1.3 Planted cascode fault not caught by the gain row
   With the PMOS cascode gate tied to ``vbp`` the gain at mid-swing falls
   only from about 73 dB to between 66.2 and 66.5 dB over the three
   corners, above the 60 dB limit (``amp_gain`` with the patch of
   ``tests/faults``). ``vcp`` lies only 0.29 V below ``vbp``, because the
   wide cascode (160/0.5 um) needs a small VSG and the long source
   (l = 2 um) a large one, so the slip leaves the source at about 0.13 V of
   VSD rather than crushing it. A narrower cascode that made the slip fatal
   would cost about 0.15 V of ``o`` swing at the slow corner, where the plan
   already runs close to the top. With the slip, ``linearity`` at the slow
   corner still reads 0.076 to 0.077 % on ranges 0 and 3 (at most 0.066 %
   without it), so the slip does little harm here. The design was not
   changed, and the fault stays on the pending list as not caught.

2 Bias
------

2.1 Bias-line noise at the output
   A ``.noise`` breakdown at ``out`` showed the mirror's own devices among
   the largest sources, since the follower current sources reach ``out``
   directly and the bias lines were filtered only by a MIM unit against the
   diode's 1/gm. Two long PMOS in triode (about 2 MOhm in all) now sit
   between the reference diode and ``vbp``. At 27 C the double-sampled term
   fell from 661 to 402 e- and the output-follower term from 558 to 430 e-
   (``noise`` runs of the same day, before the later fixes below).

2.2 Held output drifting while valid is high
   With the filter above and 2 pF on ``vbp``, ``out`` crept by 1.3 mV during
   ``valid`` and the settling row failed. Each large step of ``s1`` or
   ``out`` kicks ``vbp`` through the follower sources' drain capacitance, and
   the line then recovers with the filter's time constant, so the follower
   current drifts during the hold. Eight units (4 pF) on ``vbp`` cut the kick
   and its drift rate, and the ``channel`` bench now reads 0.16 mV.

3 Sample and hold
-----------------

3.1 Dark frame after a bright one
   The first sample-and-hold cut read a dark frame after a full-scale one
   2.5 mV low. Besides the series resistor, SF1's own 1/gm (7.8 kOhm at
   10 uA) charges Ch + C2 = 8 pF while ``z`` is clamped. SF1 was widened to
   80 um and the series resistor kept at 0.84 kOhm. The residue in a block
   run is now -0.24 mV. The hold band limit is therefore about 30 ns, not the
   100 ns of the plan.

3.2 Auto-zero residue in the noise
   A charge put on the gate just after the auto-zero release moved the held
   ``out`` by far more than a signal charge of the same size (``noise``
   bench). Between the auto-zero and the reference releases the amplifier is
   open loop and ``o`` moves, about 18 mV for 1 fC. The ``x`` clamp (100 ns)
   had not removed that step by the clamp release, and the lagging hold
   carried the remainder into ``z``. With that clamp the auto-zero term was
   1195 e- at 27 C and 1857 e- at 95 C, and the estimate 1351 and 1983 e-
   against the limit of 1200 e-. The ``x`` clamp resistor was cut from 23.9
   to 4.7 kOhm (25 ns with its switch), and the term fell to 83 e- at 27 C and
   621 e- at 95 C, the estimate to 625 and 929 e-. What remains is the hold's
   lag at the ``z`` clamp release. Note 6.8 gives the cause of its growth at
   95 C and the repair.

4 Logic and drivers
-------------------

4.1 Sequencer running at twice the clock
   An input bridge with an unknown band passes each clock edge as 0 to X to
   1, which Icarus counts as two rising edges. The bridge threshold is set to
   exactly vddd/2, so there is no unknown band.

4.2 Operating point with the sequencer in the loop
   ``d_cosim`` holds its outputs at 0 until the first evaluation, so the
   operating point saw every switch open, the gate floating, and failed over
   to a transient operating point with the 8 us bias filter unsettled. The
   cosimulation wrapper now sends ``az``, ``rst``, ``tp_hi`` and ``clamp``
   inverted and the deck inverts them back, so that the operating point is
   the reset state.

4.3 Operating point at the slow corner
   ``h``, ``hs`` and ``z`` float while the sample gate and the ``z`` clamp are
   open, and at -40 C the switch leakage no longer defines them. Gmin and
   source stepping failed and the transient fallback again left the bias
   filter unsettled, which showed as an 11.6 mV detector change. The
   simulator option ``rshunt = 1e12`` (1 TOhm from every node to ground) is
   set for every bench. It moves a held node by less than 1 uV over a frame.

4.4 Feedback-bank port list
   The ``o``-side transmission gates need their PMOS n-well at ``vdda``, which
   the planned port list of ``feedback_bank`` lacks. ``vdda`` was added to it.

5 Benches
---------

5.1 Detector deviation taken on switch edges
   The first ``integrate`` bench took ``det`` at the crossing of the reference
   switch's gate and ran to the sample edge. It read 5.0 mV, of which almost
   all was the reference switch's injection while still turning off and the
   kick of the sample gate. The reference value is now taken 5 ns after the
   release and the window ends when ``o`` has moved 1.5 V, which is before
   the sample gate moves. The photocurrent is scaled with the corner's MIM
   value, so that ``o`` moves 1.5 V at every corner.

5.2 Loop gain without a break point in the core
   The core has no series point in either loop. The ``stability`` bench
   repeats the network around the amplifier with the same devices and opens
   the loop at the input gate with a Tian probe.

5.3 Detector dip at the reset edge
   At 3.25 us ``o`` falls by up to 1.3 V within about 10 ns as the auto-zero
   switch closes, and that edge reaches ``det`` through Cf while the
   reference switch (about 1.4 kOhm) holds it. ``det`` dips to about 0.82 V
   and is back within 2 mV of its held level 36 to 42 ns later
   (``channel``, every corner). This lies outside the window and no row
   judged it, but it is a disturbance of the photodiode bias. Note 6.2 gives
   the repair.

5.4 Run times
   One ``channel`` run (3.5 frames) took 46 s of CPU and one ``gain_ratio``
   sample (four frames) 33 s, on one thread at the typical corner. The
   gain-ratio sample is over the 20 s of the plan, so its 30 samples are the
   longest part of a sign-off run.

6 Repair of the first cut
-------------------------

The review of the first cut found the photodiode bias held only inside the
swing that the locked row measures. The repair changed the core, the reset
sequence and the sequencer. Its prototype runs used scratch copies of the
schematic and are named as such; the figures of the finished design are from
``signoff run signoff/rssi.toml`` with the core extracted.

6.1 Detector bias in the window
   On range 3 at full scale (6 uA) ``det`` sat 8.4 mV below ``vref`` through
   the window, and 1.4 mV above it in the dark (``integrate``, schematic). The
   offset has three parts. During reset the reference switch (about 1 kOhm)
   carried the photocurrent, and Cc stored that drop. The auto-zero dummies
   turned on up to 1.7 ns before the switch opened, so the switch's charge
   stayed on the gate (the dark offset). And in the window the amplifier
   must deliver the ramp current, so its gate moves by the output current
   over gm, and ``det`` by that times (Cc + Cg)/Cc.

   Three attempts were recorded on range 3 at full scale:

   ============================================  ==========================================
   Attempt                                       det less vref in the window (typical)
   ============================================  ==========================================
   1. reference switch 2 to 40 um, dummies from  -4.1 mV at the start, -5.2 mV at the end,
      a local inverter (prototype, schematic)    dark -0.03 mV
   2. Cc from 2 to 4 pF (prototype, schematic)   -3.8 mV at the start
   3. amplifier at 200 uA instead of 150 uA      5.14 mV largest, against 5.51 mV at 150 uA
      (prototype, schematic)
   ============================================  ==========================================

   The finished design keeps 150 uA, Cc = 4 pF, a 20 um reference switch and
   the local dummy drive. Its figures are in the README. The dark offset is
   0.1 mV and range 0 at full scale stays within 2 mV at every corner, but
   range 3 at full scale is out of reach. Of its offset, 0.5 to 0.7 mV is the
   photocurrent through the bench's 100 Ohm reference source, stored during
   reset, 0.6 mV the reference switch, 0.6 mV the ``dsw`` switch, and 2.9
   to 3.9 mV the amplifier's gate error (6.8 uA over 2.6 mS, times 1.1). Even
   with no switch drop the amplifier's part alone needs twice the gm. The
   input device already runs near weak inversion, where gm cannot exceed
   I/(n UT), about 4 mS at 150 uA, so twice the gm needs at least 1.5 times
   the current with a wider device and larger Cc, and three times the gm
   (which the source drop also asks for) about 300 uA. That is 0.5 mW more
   than the 0.74 mW the channel draws, against the 1.0 mW limit. The row
   stays pending with its best figure.

6.2 Kick of det at the reset edges
   When the auto-zero switch closed, ``o`` fell by up to 1.7 V in 10 ns and
   pulled ``det`` through Cf against the reference switch, by -150 to -450 mV
   for about 40 ns (``channel``, schematic). Every feedback plate and Cc now
   sit on an internal node ``fb``, which ``dsw`` joins to ``det`` only during
   integration. At the end of the window the reference switch closes and
   ``dsw`` opens, ``fb`` is shorted to ``o`` while the auto-zero switch closes,
   and ``fb`` is then recharged towards ``vref`` through a 25 kOhm switch, so
   the charge of the window never passes through ``det``.

   Three attempts were recorded at the hand-over of ``det`` from the loop to
   the reference switch, the worst edge (``integrate``, prototype, schematic):

   ===========================================  ==========================================
   Attempt                                      largest det less vref at the reset edges
   ===========================================  ==========================================
   1. both switches with level-shifter edges    +12 to +16 mV, from the reference switch's
                                                gate charge and ``dsw``'s channel charge
   2. RC gate edges and a half-size dummy on    -3.9 mV at the fast corner, dark, because
      the reference switch                      the dummy's charge came before the switch
                                                conducted
   3. no dummy, ``dsw`` delayed about 40 ns     under 1 mV at every edge in the dark,
      behind the reference switch, slow gates   1.5 to 1.8 mV with full-scale light on
      on the short and the test plate           range 0
   ===========================================  ==========================================

   The row ``detector_reset_kick`` judges range 3 at full scale from the
   sample opening, so its largest value is the window's own offset of note
   6.1 at that instant, not a reset edge. It stays pending for the same
   reason as ``detector_bias``.

6.3 First frame after reset
   The first frame read 6 % high at 3/4 of full scale (``channel``,
   schematic). ``h`` started from its power-up level below SF1's clamped
   level, and SF1's 10 uA source pulled it up slowly, so ``h`` was still
   rising when the ``z`` clamp opened. The sequencer's reset state now
   asserts ``sample``, so ``h`` sits at SF1's level when the first frame
   starts. The review of the changed sequence also found that the first
   window after reset always ran on range 0 with no test plate, whatever the
   pins asked, so ``valid`` now waits for the first window after a range and
   mode have been taken.

6.4 valid and the z clamp
   ``valid`` fell on the edge that closed the ``z`` clamp, so ``out`` moved
   about 1 ns after ``valid`` fell. ``valid`` now ends at 0.5 us, 125 ns
   before the ``z`` clamp closes, and ``out_hold`` reads 0 mV over the 20 ns
   after the fall.

6.5 Hold lag
   ``h`` follows ``x`` with SF1's and the sample gate's time constant, about
   40 ns, so the held value was ``o`` 40 ns before the sample opened and the
   window was 2 % short. The ``z`` clamp now opens a half cycle after the
   ``x`` clamp, so ``h`` already follows with its lag at both ends of the
   window. The lag is longer while ``z`` is clamped (Ch + C2 on ``h``) than
   after, which stretched the window for a ramp by about 1 %. SF1 now runs at
   20 uA, and the stretch is about 0.5 %: the output-path gain is 0.988 for
   a constant current and 0.979 for a test step (``channel`` and
   ``test_mode``, typical, schematic). The datasheet states 0.985 for both.

6.6 Bottom of the range
   No row read the channel below 1/8 of full scale. The row ``function_low``
   reads 20 nA on range 0 against a dark frame. The ``channel`` bench was run
   once with the simulator's default absolute current tolerance (1 pA)
   instead of the project's 100 pA, at the typical corner with the core's
   schematic (``signoff sim`` of two scratch copies of ``rssi.toml`` that
   differ only in that option). The 20 nA reading moved by 0.4 uV, and
   ``function_low_error_pct`` from 0.4473 to 0.4471 %.

6.7 Cascode slip
   With the PMOS cascode gate on ``vbp`` the gain stays near 66 dB, above the
   60 dB limit (note 1.3). The row ``amp_headroom`` compares the PMOS
   source's VSD at the top of ``o`` with the saturation voltage that the
   model gives a replica at the same gate voltage. The design holds it with
   100 to 140 mV to spare, and the slip leaves the source at about 0.13 V
   against about 0.3 V. The benches simulate the core extracted, so the
   planted slip is made in the schematic and in the layout script alike. The
   layout script now draws a labelled stub for a port that no device uses,
   because otherwise the slip left ``vcp`` without a pin and extraction
   failed.

6.8 Auto-zero residue in the noise
   The auto-zero term grew from 83 e- at 27 C to 621 e- at 95 C. A charge on
   the gate after the auto-zero release moved ``o`` open loop until the
   reference release, and the ``x`` clamp, released 125 ns after it, passed
   the rest of that settling into ``h``. At 95 C the loop is slower and the
   open-loop drift larger, so more of it was left when the ``z`` clamp
   opened. With the ``x`` clamp released together with the reference switch
   and the ``z`` clamp 250 ns later, the term is 16 e- at 27 C and 20 e- at
   95 C (``noise``, typical, schematic). In a first try with the ``z`` clamp
   only 125 ns after the reference release the term was 378 e-, because ``h``
   was still settling.

   The output follower's noise is sampled once by the ADC, so its flicker
   noise has no lower bound of its own. A reading is referred to a dark level
   taken at most 1 ms earlier, which removes what is slower than about
   160 Hz, and the term is integrated from there. From 1 kHz it was 400 e-
   at 27 C and from 1 Hz 497 e-. With the ``x`` clamp released before the
   ``z`` clamp its kT/C is sampled out by the ``z`` clamp, but no run has
   shown that residue, so the term stays in the estimate.

6.9 Edges that reach det
   The sample gate's level-shifter edge kicked ``s1``, and through SF1, ``x``,
   Cls and Cf reached ``det`` by about 1 mV for 2 ns at the end of the window.
   The sample gates now switch through rhigh resistors in about 10 ns. The
   test plate floats through the window and drifted by 6 mV at 95 C, which
   its switch put back onto ``det`` at the next reset. Its gate is slowed the
   same way and the ``vss`` switch is 1 um long. Before the ``x`` clamp
   opened, Cls loaded ``o`` and the amplifier's extra output current pulled
   ``det`` 1.2 mV low until the clamp released. The ``x`` clamp now opens with
   the reference switch.

6.10 Phase margin of the new reset states
   The review of the changed sequence found the reset loop measured only in
   the state before the auto-zero release. While ``fb`` is shorted to ``o``
   and ``x`` floats, Cls no longer loads ``o`` and the loop's unity gain rises
   to about 320 MHz. The ``stability`` bench now runs four reset states and
   reports the smallest margin: 49.7 to 51 deg on range 0 (schematic), above
   the 45 deg limit but below the 60 deg the plan aimed at.

6.11 Reset inside the window
   The sequencer's reset is asserted asynchronously. Asserted inside the
   window, it closes the auto-zero switch while ``dsw`` is still on, and
   ``det`` fell 639 mV for 70 ns in a review run (typical, range 3, full
   scale). The sequencer's hold of note 10.4 repairs it.

6.12 Benches that read the first frame
   The ``test_mode`` and ``linearity`` benches took their dark reading from
   frame 0, the first frame after the bench starts, which the sequencer
   never marks valid. At the slow corner its held ``out`` sat about 0.8 mV
   off the settled dark level, so ``test_step_out`` read -1.26 % on range 3,
   whose step is only 62.5 mV, and range 0 read 0.23 % low (the CI run of
   2026-12-20 against a scratch copy of the bench with one frame more, slow,
   ranges 0 and 3: -0.02 and -1.26 % before, +0.21 and +0.42 % after). ``linearity``'s INL at the slow corner fell from
   0.126 to 0.113 % on range 0 and from 0.111 to 0.100 % on range 3 with the
   same change. Both benches now start with a frame that is not read, as the
   ADC would see them.

7 Recorded runs
---------------

The recorded runs are make targets of ``records/Makefile.inc``, off the
sign-off corners and too long for CI. ``records/records.toml`` includes the
sign-off configuration and adds their corners and benches, so every run
simulates the core extracted and the other blocks as schematics. Each run
writes its figures to ``build/records/NAME.txt``. The figures below are from
the runs of 2026-12-20 on the commit that adds the crossed corners.

7.1 DR3, the largest swing
   ``make record-dr3``: ``linearity`` at ss, 3.0 V, -40 C with resistors at
   wcs and the MIM at bcs (-10 %), top current, ranges 0 and 3. ``o`` stands
   at 2.642 and 2.633 V at the full-scale sample, ``out`` at 2.474 and
   2.479 V over a dark level of 0.832 V, SF2's source 0.526 and 0.521 V above
   its drain, INL 0.090 and 0.100 %. The output range of the datasheet is
   restated as 0.58 V (the dark level at the fast corner) to 2.48 V.

7.2 DR7, level shifters and power-up
   ``make record-dr7``. ``record-dr7-shift`` runs ``level_shift`` at sf,
   3.6 V against 1.08 V, -40 C (``sf_cold``) and at the slow corner: every
   one of the 45 driver edges flips, none flips astray, and the slowest
   falling output takes 1.73 and 2.30 ns. ``record-dr7-third`` runs the same
   with the shifter's two pull-downs at a third of their width (a copy that
   make derives from the cell): every edge still flips, slowest 1.80 and
   2.21 ns. ``record-dr7-power-up`` ramps ``vdda`` in 10 us and in 1 ms with
   ``vddd`` at 0, at both corners: the shifter outputs stay at or below
   0.14 V, their complements reach ``vdda``, and the ``dsw`` gate stays at
   or below 33 mV, so every switch stays open. ``vref`` delivers at most
   1.7 uA during the 10 us ramp and 0.04 uA during the 1 ms ramp.

7.3 DR8, overrange
   ``make record-dr8``: ``overrange`` on range 3 at the typical and slow
   corners, a half-scale frame, 4 times full scale, half scale, 8 times full
   scale and half scale. The held ``out`` is 2.770 V at 4 times and 2.674 V at
   8 times full scale (typical; slow 2.535 and 2.453 V), so the reading folds
   back by 96 mV (82 mV) with no flag. In the overloaded window ``o``
   reaches its top and ``det`` falls to -0.48 and -0.51 V (slow -0.57 and
   -0.60 V), forward-biasing the junctions on ``det``; at the next reset
   ``o`` peaks at 3.63 V, 0.33 V above ``vdda`` (slow 3.26 V), and ``vref``
   dips to 0.947 V behind its 100 Ohm source. The half-scale frame after
   each overload reads within 0.23 and 0.34 mV (slow 0.33 and 0.53 mV) of
   the one before it.

7.4 Crossed corners
   ``make record-crossed`` runs each block's shortest bench at the crossings
   of the specification's ranges that the three locked corners leave out:
   ss at 95 C and 3.0 V (``ss_hot``); ss at -40 C with 3.6 V and 1.32 V
   (``ss_cold_high``); ff at 95 C with 3.0 V and 1.08 V (``ff_hot_low``);
   ss with the passives at bcs (``ss_passives_fast``) and ff with them at
   wcs (``ff_passives_slow``); fs at -40 C and sf at 95 C, both at the low
   supplies. The benches are ``amp_gain``, ``stability`` and ``integrate``
   for the core and its bias, ``level_shift`` for the shifters,
   ``test_mode`` for the hold and the output buffer, and ``channel`` for the
   whole with its sequencer. Mismatch samples stay at the typical corner.

   Every row that these benches print holds at every crossing except the
   photodiode bias, which misses as at the locked corners:

   - ``amp_gain``: 72.43 (``ff_hot_low``) to 73.25 dB.
   - ``stability``: reset margin 46.2 deg at ``ss_passives_fast`` on range
     0, the lowest of any run, where the smaller MIM raises the unity gain of
     the shorted reset state to 386 MHz, to 57.3 deg; integration margin
     69.5 to 81.6 deg.
   - ``level_shift``: every edge flips at every crossing, none astray; the
     slowest falling output is 3.28 ns at ``ss_hot``.
   - ``integrate``: ``det`` change 0.95 to 1.15 mV on every range;
     amplifier headroom 105 to 141 mV; ``det`` from ``vref`` 0.05 to
     0.13 mV in the dark, 1.86 to 2.46 mV at full scale on range 0 and 5.36
     to 8.00 mV on range 3, the largest at ``ss_hot``, where the slow
     amplifier's gm is lowest; the reset kick after a dark frame 0.21 to
     0.84 mV; the ``vref`` dip 0.86 to 2.06 mV.
   - ``test_mode``: test step at ``o`` 0.67 to 1.23 %, at ``out`` 0.08 to
     0.67 %, on every range.
   - ``channel``: charge gain at ``o`` -0.83 to -0.62 %, at ``out`` -0.66 to
     -0.20 %, 20 nA -0.61 to +0.37 %, settling 0.23 to 0.35 mV, ``out``
     still 20 ns after ``valid`` falls.

   No block was mended. The rows ``detector_bias`` and
   ``detector_reset_kick`` stay pending with the locked corners' figures;
   the crossings add ``ss_hot`` as their worst case.

8 Drawing of the core
---------------------

8.1 Estimated loads
   The schematic of the drawn core no longer carries its estimated wire and
   bottom-plate loads, which LVS refuses, and every bench that runs the core
   simulates its extraction. Extraction gives about 11 fF of bottom plate a
   unit against the 25 fF that the schematic assumed. The ``stability``
   bench, which repeats the core's network as schematic, carries 12 fF a
   unit on ``o``.

8.2 Coupling from long risers
   In the first drawing the devices of the row stood on its bottom, so the
   pins of small devices rose 20 to 30 um beside each other. The first
   channel run on the extraction broke down: the auto-zero dummy's gate line
   ``az_d`` ran beside two ``amp_in`` risers (11.4 fF), its 3.3 V edge put
   about 7 mV on the floating gate at every auto-zero release, and the
   amplifier went to its rail (``integrate``: 4.5 mV in the dark, typical).
   ``fb`` also saw 11.8 fF of ``o``, in parallel with the 1 pF of range 0 and
   not with the others, about 1 % on the 8:1 gain ratio. Every MOS now hangs
   from the row's top, the fb, o and amp_in pins of the short and auto-zero
   switches join on straps instead of rising side by side, and Cc's bottom
   plates reach ``fb`` over a Metal4 link under the array. ``amp_in`` to
   ``az_d`` fell to 0.37 fF and ``fb`` to ``o`` to 3.7 fF. Of that, about
   2.7 fF is the fringe of group A's own plates, which every unit has and
   which therefore scales with the range, and about 1 fF is the short
   switch and its wiring.

8.3 A pin for every port
   The cascode slip of note 6.7 leaves ``vcp`` unused in the core, and the
   layout script drew no pin for a net without devices, so extraction of the
   faulty copy stopped. The script now draws a labelled stub for such a port.

8.4 Bent resistors
   LVS counts each bend of an ``rhigh`` as 1.18 um of length and the model
   as 0.68 um, so the legs are cut for the mean, which leaves both within
   1 % of the schematic.

8.5 Substrate ties out of reach
   The kit's rule LU.b bounds the distance from any part of an N+ Activ
   outside an NWell to a substrate tie at 20 um. The taps of the row were
   1 um squares at its top, so the bottom of the amplifier's two rows lay
   22.7 um (M2) and 21.3 um (M1) from a tie, and the far corner of the
   bank's 8 um switch ``Mdn`` 20.4 um. The kit's KLayout deck sizes the ties
   by 20 um and flags only an Activ that touches none of them, so DRC
   passed. The taps beside M1 and M2 now run the height of both rows, and
   the tap before ``Mbpd`` reaches 8 um down. ``layout/tie_reach.py``
   bounds the distance from every part of each MOS's Activ to the ties of
   its own well or of the substrate, on a 0.1 um grid plus half the grid's
   diagonal, and the layout script stops above 20 um: ``make layout`` now
   gives at most 19.24 um in the substrate (``Mdn``) and 15.21 um in an
   NWell (the bank's ``Mdp``). No wiring capacitance between two nets of
   the extraction moved by more than 0.36 fF (``amp_in`` to ``vss``), and
   ``core_gain`` stayed at 72.49 to 73.21 dB (``signoff run
   signoff/integrator_core.toml``, extracted, 2026-12-24). The figures of
   the runs below come from the CI runs of 2026-12-24 and from ngspice
   runs of their decks, with the core extracted. That small shift stopped
   mismatch sample 17 of ``integrate`` with 'timestep too small' on ``out``
   at 0.765 us, 15 ns after the detector switch's edge. The two changes of
   the channel's own solver settings that cleared it and were run through
   CI each stopped another run, of a bench that does not hold the core: a
   ``gmin`` of 0.1 pS stopped sample 12 of ``guard`` on ``vref`` at
   1.50 us, and a ``vntol`` of 5 uV its sample 23 at 0.65 us, at the
   guard's trip. 50 and 100 iterations a time point (``itl4``) cleared
   neither ``integrate``'s sample 17 nor ``guard``'s sample 23.
   ``integrate``, which reads ``det`` to tens of uV, now sets a ``vntol``
   of 5 uV of its own, which clears its sample 17 and took 0.1 % more time
   points in its sample 16, and every other bench keeps 10 uV (note 10.9).

9 Model and sequencer
---------------------

9.1 Noise bench off the typical process
   The ``noise`` bench stopped with "Timestep too small" in its transient
   part on the fast corner at 27 and 95 C (at 0.63 and 0.88 us, on ``det``
   and ``vref``) and on the slow process at 95 C (``signoff sim ... noise
   --corner fast``, 2026-12-20). The two 1 GH inductors that give the gate
   and ``det`` their DC path in the integration state for ``.noise`` were the
   cause: a scratch copy without them ran, and with the default integration
   method or a 2 ns step limit it still stopped. Their stored current had
   also moved the residue terms at the typical corner (``auto_zero`` 45 e-,
   ``reference`` 31 e- at 27 C). Each inductor now reaches its node through
   a bench switch that is closed for the operating point of ``.noise`` and
   open in the transient. The bench runs at every corner, and at the typical
   corner the auto-zero and reference terms fell to 10 and 6 e-, the total
   from 663 to 661 e- at 27 C and from 737 to 736 e- at 95 C. The model bench
   takes 661, 614 (slow, -40 C) and 701 e- (fast, 95 C).

9.2 Test step against the small-signal capacitances
   The model bench's small-signal run gives the test unit as 0.4997 of
   group A, yet ``test_mode`` reads the step 0.7 to 1.5 % above
   ``vref`` times Ct over Cf. The excess comes with the switching of the
   test plate and was not split further. The model uses the small-signal
   ratio, so a test frame in the model reads about 1 % below the
   transistors. ``model_agreement`` compares photocurrent frames only.

9.3 Sweeps
   ``make sweeps`` (2026-12-20) ran the model bench at the three corners and
   then the model with each corner's fit: 64 levels on every range, INL 0.003
   to 0.025 % of full scale, which is the model's seeded noise, and full-scale
   changes of 1.479 V (typical), 1.347 V (slow) and 1.638 V (fast) against
   1.481 to 1.485, 1.350 to 1.353 and 1.642 to 1.646 V in the transistors'
   ``linearity`` runs. The dynamic-range sweep runs from 20 nA to twice full
   scale, where the model clips at ``out_high``. The model does not fold
   back above four times full scale as the transistors do (section 7.3).

10 Overload guard, power-down and the repairs
---------------------------------------------

The figures of this section come from ``signoff sim`` runs of scratch
copies and of the project's benches during the work, with the core
extracted and the other blocks as schematics, at the typical corner unless
named. The figures of the finished design are those of the README.

10.1 Window shifted by the hold's lag
   A current ramping from 0.05 to 1.45 uA across the window on range 1 read
   2.47 % low and the reverse ramp 2.60 % high against a constant current
   of the same charge (``window``), a centre 27 ns early. The window was
   read through the hold at both ends, and ``h`` lags ``x`` by about 30 ns
   while ``z`` is clamped and about 17 ns after. The attempts, as the rising
   and the falling ramp's error:

   ==================================================  ====================  ===========================
   Attempt                                             typical               note
   ==================================================  ====================  ===========================
   1. stop by the integrator: ``rst`` at 3.25 us,      +2.10 / -2.17 %       ``dsw`` lags ``rst`` by 40
      the sample half a cycle later                                          to 70 ns inside the core, and
                                                                             the loop integrates through
                                                                             the overlap
   2. ``z`` released at 1.125 us while ``x`` is        -0.82 / +0.78 %       start without lag, end still
      clamped, the ``x`` clamp's release opens the                           17 ns early
      window at 1.25 us
   3. as 2, the sample line delayed 17 ns              +0.02 / -0.06 %       noise 834 e- at 27 C: the
                                                                             25 ns clamp left the
                                                                             auto-zero residue unsettled
   4. as 3, the ``x`` clamp without its series         about 0 %             ``det`` stepped at the clamp's
      resistor (5 ns)                                                        release by the current of Cls
   5. as 4, Cls cut from eight to six units and        -0.10 %               met at every corner
      50 fF put back on ``o``
   ==================================================  ====================  ===========================

   Attempt 1 was dropped on noise too. While ``rst`` and ``dsw`` both
   conduct, the open-loop amplifier integrates its own noise and the
   reference switch's onto ``o``, about 800 to 1000 e- for 2 ns of overlap
   (a scratch linear-circuit calculation), which no stop by the switches
   avoids. The noise bench now takes the window's first sample through the
   ``x`` clamp's own band: 722 e- at 27 C and 802 e- at 95 C, against 661
   and 736 e- before. The two units taken out of Cls had loaded ``o`` with
   about 50 fF of bottom plate, and the reset margin fell from 48.2 to
   46.9 deg (slow, range 0) without the 50 fF MIM that replaces them. The
   exact window removed the stretch of about 1 % that the stated output-path
   gain of 0.985 held, so the gain is restated as 0.976 (``channel``,
   ``test_mode`` and the model bench's fit agree within 0.1 %).

10.2 Test step above its ideal
   The test step read 0.7 to 1.5 % above ``vref`` times Ct over Cf at
   ``o``, while a small-signal run gave Ct over Cf within 0.06 %. The plate
   switch turned off at 3.0 us, inside the window, with 3.3 V on its gate,
   and half of its channel charge landed on the floating plate: a
   diagnostic deck (range 0) showed the plate at -13.0 mV after the
   turn-off and ``o`` 6.57 mV higher, 1.3 % of the step. Held to 3.375 us,
   after the sample opening, the same switch read -0.40 % instead of
   +0.91 %. The plate switch is now driven at a mirror level (note 10.3),
   whose turn-off moves the plate by -1.6 mV, and ``tp_lo`` ends at
   3.375 us. The step now reads -0.52 to +0.00 % at ``o`` over the corners
   and ranges. Of the remaining -0.1 to -0.5 %, about -0.2 % is the
   ``tp_hi`` switch's turn-off, which leaves the plate 2.1 mV below
   ``vref`` when the step starts.

10.3 Test plate dipping det
   ``tp_lo`` pulled the plate from ``vref`` to ``vss`` in about 4 ns,
   faster than the loop, and ``det`` dipped 105, 100, 93 and 86 mV on ranges
   0 to 3 (``test_mode``, figure ``test_det_dip_mv``). The plate's current
   acts as a photocurrent on the range, so the pull-down is limited to about
   1 uA: a half ``vbp`` unit feeds a 2.5u/1u diode, whose level holds the
   core's 1u/1u plate switch at 2.5:1, and the plate falls in about 0.5 us.
   The dip is now 0.88 to 1.36 mV. Switched off between test frames, the
   half unit kicked ``vbp`` by 0.7 mV at every plate edge, so its current is
   steered into a dummy diode instead. The plate's return at the reset edge
   put 0.5 pC onto ``det`` with only ``rst`` holding it (7.1 mV), and
   ``tp_hi`` now rises through about 1.1 MOhm onto 0.5 pF (0.15 to 0.50 mV),
   with a fast fall so that the switch is off before the window opens.

10.4 Reset and power-down inside a window
   The sequencer's reset closed the auto-zero switch at once, while ``dsw``
   still joined ``det`` to ``fb`` (note 6.11). rst_n low or pd high now
   holds the channel: ``rst`` is asserted at once and every other switch
   opens, and the auto-zero with the short, the ``x`` clamp and the plate's
   return follow two rising edges later, then ``pre``, the ``z`` clamp and
   the hold. After a reset the steps run from the release, so the
   outputs are known at power-up with no clock. The review of the built
   design found three faults in the first version of this path. The range
   lines fell at once, and the level shifter's ``out_n`` rises about 1.5 ns
   before its ``out`` falls, so for that overlap a group's park and select
   switches tied ``o`` to ``vref``: ``det`` reached -157 mV on range 3 at
   3/4 of full scale and -46 mV on range 1 (review decks). The range lines
   now rise slowly (0.6 MOhm onto 0.25 pF, about 150 ns), so select and
   park break before make, and the park switches close about 100 ns after a
   hold, once ``rst`` has ``det``. The select lines first fell in a few ns,
   and inside a window the charge of the select switches' channels on the
   ``fb`` side reached ``det`` faster than the loop takes it (20 mV on
   range 3, scratch deck); they now fall through 0.12 MOhm in about 30 ns. A reset while asleep turned the bias on
   at once and skipped the wake, and pd with rst_n low never slept; the bias
   now sleeps on pd alone, and every release shorts the bias filter, also
   after a power-up, where the bias lines start from ``vdda``. A hold
   between 1.0 and 1.25 us opened the closed ``x`` clamp while ``o`` stood
   above its reset level, and ``x`` went to -0.57 V when ``az`` returned
   ``o``. The ``x`` clamp was then closed at once on a hold, and the first
   whole run read ``pd_det`` 103 to 113 mV and ``reset_in_window`` 67 to
   77 mV at the three corners: inside a window the clamp pulled ``x`` down
   to its clamp level, and through Cls ``o`` and, before ``rst`` conducted
   and ``dsw`` let go, ``det``. The clamp now closes with ``az``, two
   rising edges after the hold, when ``rst`` holds ``det``; without its
   series resistor the slew-limited fall of ``o`` under ``az`` moves ``x``
   by about 0.14 V, so ``x`` stays above ``vss``. A hold in the window at
   3/4 of full scale on range 3 (scratch deck, typical) then left ``det``
   5.9 mV from ``vref``, of which 4.4 mV is the window's own offset at that
   current (``detector_bias``), against 198 mV before. ``pd_det`` then
   read 1.44 to 2.17 mV, the largest at the fast corner just before frame
   0's reference release after the wake-up. A run of that corner with the
   waveforms kept showed the same -2.19 to -2.21 mV at that moment in frames
   0, 1, 2, 3 and 5, the hand-over from the reference switch to the loop at
   3/4 of full scale, and -0.04 to -0.06 mV asleep and through the wake. The
   hold in ``pd_det`` now ends where frame 0 joins ``det`` to ``fb``; the
   hand-over is judged by ``detector_reset_kick`` and
   ``detector_kick_dark``. The rows read 0.79 to 1.02 mV
   (``reset_in_window``, range 0) and 1.08 to 1.62 mV (``pd_det``).

10.5 Overload guard
   The comparator's trip point is set by 5 uA through 9 kOhm in the source
   of the ``det`` half of a PMOS pair. On a common n-well the ``det`` unit's
   45 mV of back bias added another 22 mV, so each unit sits in its own
   well. With 30 mismatch samples the trip point was 45.3 mV with a sigma of
   3.4 mV at the typical corner, and mean plus or minus three sigma reached
   59.7 mV (slow) and 31.2 mV (fast), inside 30 to 60 mV by under 1 mV. The
   pair gives about 1.9 mV of the sigma, the NMOS mirror 1.4 mV and the
   shared bias mirror 1.2 mV; a 1u/8u mirror with a 5 uA tail gave 4.0 mV
   and a 2u/10u one 3.7 mV. The latch was first cleared from the
   level-shifted ``rst``, which leaves ``det`` unheld until the reference
   switch's slow gate conducts. ``arm`` now falls through the same rhigh as
   that gate onto 0.15 pF, 33 to 94 ns after the gate passes two thirds of
   ``vdda`` (``integrate``). At ten times full scale on range 3, ``o``
   reached its top about 0.25 us after the reference release, which is when
   the window opens, so the guarded reading was only a tenth of full scale
   (``overload``, ``overload_held_mv`` -1330 mV). A trip now also pulls
   ``x`` up through an NMOS follower once the ``x`` clamp is open, and the
   same frame reads 296 mV above full scale.

10.6 Power-down
   The bias filter's bypass, a 4u/0.45u PMOS across the two triode
   resistors, left 1.4 mV of kick on ``vbp`` when it opened, which the
   8 us filter then carries to ``out``. A half-size dummy driven by
   ``wake`` takes the charge back, and the kick is about 0. A 0.5u bypass
   left ``vbp`` 4.6 mV off 0.5 us after a 2 us short. With the short and the
   release wait at 4, 6 and 8 rising edges the first reading after the
   wake-up was 2.18 mV off (typical), 1.14 mV off (slow, 6 edges) and within
   0.15 mV (8 edges), so both are 8 edges (2 us).

10.7 Clock tree of the grown sequencer
   The sequencer grew from 43 to 62 flip-flops, and the flow's clock tree
   put 16 leaf buffers under one root buffer, past the Liberty fanout limit
   of 8 (``sequencer_flow``, violations 1). A buffer every 20 um instead of
   100 um puts branch buffers between them: violations 0, slack +0.310 ns
   (slow) and +0.096 ns (fast), both hold.

10.8 Benches after the drivers changed
   With ``tp_lo`` at a bias level and ``tp_hi`` rising slowly, the
   ``reset_window`` bench's edges on those nodes never crossed half of
   ``vdda``; both are read at the sequencer's logic level. Merged into the
   channel, the ``window`` and ``guard`` benches still instantiated the
   channel and the bias mirror with their former ports and could not run,
   which the review found. ``signoff sim`` of a bench with mismatch rows
   starts every sample at once unless ``--samples 0`` is given. Once the
   reset opened the ``x`` clamp, the ``channel`` bench, whose operating
   point starts with the clamp closed, counted its opening at 1.5 ns as
   frame 0's window and read the charge gain 67 % low at every corner; it
   now counts the clamp's edges from 10 ns.

10.9 Run time of the whole sign-off
   With the guard, the power-down and the new benches, CI on a 2-core
   machine stopped at its 7200 s limit in the planted faults, after 4934 s
   of ``spec``. ngspice spent 82 % of a ``test_mode`` run (range 3, typical,
   241 s on one thread) evaluating devices: the channel holds 439
   transistors, 124 of them in the extracted core, because Magic writes
   every finger of a transistor as a device of its own, and ``reltol`` of
   1e-4 with a 2 ns step limit took 9649 time points over 12.6 us. A
   relative tolerance of 1e-3 with a 10 ns step limit took 2675 points and
   101 s, and the test step moved by 0.005 %; the core's fingers merged
   into 36 multiplied devices, whose junction areas are the fingers' means
   and whose mismatch the kit scales with m*w*l, then took 71 s with the
   same figures to 0.001 %. The merge is ``layout/merge_fingers.py``, run
   on Magic's extraction by ``make layout-net``, and signoff simulates its
   netlist as the project's own extraction. Run first inside ``make
   layout``, the extraction stopped the build of the planted layout fault
   ``layout_group``, whose layout no longer matches the schematic, so that
   fault could not reach LVS; the merged netlist is now a target of its
   own, ``layout-net``, which the channel's faults build and the core's
   fault does not. In the first whole run at
   1e-3, one 8 ns step across the sample's edge set the guard's latch at the
   slow corner, and the test step on range 2 read 101.5 % high with a trip
   (``test_mode``), and range 0 tripped at start-up. At 3e-4 both runs read
   normally (-0.04 % and -0.27 %, no trip), with 3839 to 3859 points a
   run, so the tolerance is 3e-4. Two mismatch samples then stopped with
   'timestep too small' on ``vref``, one at the auto-zero's edge
   (``integrate``, sample 17) and one at the latch's clear (``guard``,
   sample 12); both ran at 1e-4 and at 2e-4, and with ``trtol`` of 1, and
   an absolute voltage tolerance of 10 uV (against the 300 uV that the
   relative one allows at 1 V) clears both, so ``vntol`` is 1e-5 (the
   ``integrate`` bench sets 5e-6, note 8.5). A
   ``test_mode`` run at 3e-4 with a 50 ns step limit took 21 % fewer
   points but more iterations a point, and the sequencer's output delay and
   edges in the ``channel`` bench changed neither its 13,770 points nor its
   4,025 rejected steps, which make a co-simulated frame cost about twice a
   phase-driven one.

   ``.ci/run`` on a fresh clone (2026-12-20, 8 cores) then took 55 min 32 s
   and 303 min of CPU (18,076 s user, 115 s system), against more than
   120 min before; ``spec`` took 2307 s and the planted faults 944 s. The
   runs' own times add up to linearity 3575 s, gain_ratio 3315 s (30
   samples), integrate 3014 s (45 runs, 30 of them samples), overload
   2091 s, the ``bank_units`` fault 1777 s (12 ``test_mode`` runs, one
   after another), test_mode 1204 s, power_down 1172 s and channel 883 s.
   303 min is over the aim of about 180 min, and a 2-core machine would
   need at least 152 min; it stays an open item.
