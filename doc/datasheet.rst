.. ---------------------------------------------------------------------------
.. datasheet.rst
.. Datasheet of the RSSI integrator channel
.. ---------------------------------------------------------------------------

RSSI integrator channel
=======================

1 Description
-------------

The channel integrates a photodiode's current on a switched feedback
capacitor and hands the change over a 2 us window to an ADC as a held
voltage. The amplifier is auto-zeroed in every frame and coupled through a
4 pF capacitor, so that its offset and drift are stored on that capacitor and
the photodiode bias stays at ``vref``. The feedback plates and the coupling
capacitor sit on an internal node ``fb``, which a switch joins to the
detector node only for the window. During reset ``fb`` is shorted to the
output and recharged towards ``vref`` while the photodiode is held by the
reference switch alone, so the charge of a window never passes through the
photodiode or the reference. A clamped level-shift capacitor and a second
clamped coupling after the hold remove the reset level, the pedestals and the
amplifier's low-frequency noise by correlated double sampling. Two PMOS
source followers, each starting from a clamped node, deliver the full swing
to ``out``.

An overload guard lets go of the reading and holds ``det`` when the light
is too strong for the range, and flags the frame on ``overrange``. A
power-down input turns the bias off and holds ``det`` at ``vref``, and every
release waits for the bias to settle before the first frame.

The following diagram shows the signal path.

.. code-block:: text

   photodiode -- det --[dsw]-- fb --+--||Cf (1, 2, 4, 8 pF)--+
                  |  |              |                        |
                [rst] \           ||Cc 4 pF                  |
                  |    overload   |                        |
                 vref  guard      g --[az]-- ctia_amp ---- o --||Cls-- x --SF1--[sample]-- h --||C2-- z --SF2-- out
                        |  \                                          |                    |         |
                      over  trip -> opens dsw, pulls x up          [clamp]                Ch      [clamp_z]

   rssi_sequencer (clk, rst_n, pd, range, test_en, over) -> level shifters -> switches, valid, overrange
   bias_mirror (ibias) -> vbp, vcp, vcn; off in power-down (sleep), filter shorted after each release (wake)

The circuits are hand-written SPICE on the PDK's thick-oxide devices
(``sg13_hv_nmos``, ``sg13_hv_pmos``), MIM capacitors (``cap_cmim``, 0.5 pF
units) and ``rppd`` and ``rhigh`` poly resistors. The integrator core is drawn
(section 6), and every bench that runs it simulates its extracted netlist,
with the parallel fingers of each transistor merged into one multiplied
device (``layout/merge_fingers.py``).
The other blocks are simulated as schematics with estimated wire loads.

2 Pins
------

The pins of the channel are listed in the following table.

==============  ========  ================  ==========================================
Pin             Kind      Range             Use
==============  ========  ================  ==========================================
``vdda``        supply    3.0 to 3.6 V      analog supply
``vddd``        supply    1.08 to 1.32 V    sequencer and level-shifter inputs
``vss``         ground    0 V               substrate ground
``det``         analog    ``vref``          photodiode cathode
``vref``        analog    1.0 V             detector bias and test-step level
``ibias``       analog    5 uA              bias current, sunk from a source at vdda
``out``         analog    0.58 to 2.48 V    held output into 2 pF
``clk``         logic     4 MHz             frame clock, both edges used
``rst_n``       logic     active low        asynchronous reset of the sequencer
``pd``          logic     active high       power-down
``range[1:0]``  logic     0 to 3            1, 2, 4 or 8 pF from the next frame
``test_en``     logic     active high       test frames from the next frame
``valid``       logic     active high       ``out`` is held and settled
``overrange``   logic     active high       with ``valid``: the window tripped the guard
==============  ========  ================  ==========================================

``vref`` carries the photocurrent while ``det`` is held, up to 6 uA, and the
recharge of ``fb`` in every frame: about 15 uA at its start, decaying over
about 0.3 us, about 4 pC a frame on range 3. Behind the 100 Ohm source of the
``integrate`` bench this moves the ``vref`` pin by 1.0 (slow) to 1.9 mV
(fast). In overload the guard holds ``det`` from ``vref`` too, with up to the
whole photocurrent.

3 Operation
-----------

A frame is 4 us, 16 clock cycles, and the phases change on both clock edges.
The phases are given in the following table, in microseconds from the start
of the frame. An interval that wraps continues into the next frame.

==========  ==================  ==============================================
Phase       Asserted            Effect
==========  ==================  ==============================================
az          3.500 to 0.875      auto-zero switch closed
rst         3.375 to 1.000      ``det`` tied to ``vref``, the guard cleared
tp_hi       3.500 to 1.000      test plate at ``vref``
dsw         0.750 to 3.375      ``det`` joined to ``fb``
short       3.500 to 3.625      ``fb`` shorted to ``o``
pre         3.625 to 0.625      ``fb`` recharged towards ``vref``
clamp_z     0.625 to 1.125      ``z`` clamped
clamp       3.750 to 1.250      ``x`` clamped, its release opens the window
sample      0.750 to 3.250      hold tracks, its opening closes the window
tp_lo       1.750 to 3.375      test plate pulled down, test frames only
valid       3.375 to 0.500      the ADC may sample ``out``
overrange   3.375 to 0.500      with ``valid``, when the window tripped
==========  ==================  ==============================================

The window runs from the ``x`` clamp's release at 1.25 us to the hold's
opening at 3.25 us. The ``z`` clamp lets go first, while ``x`` is still
clamped, and the sample line is delayed by about 17 ns, the hold's lag
behind ``x``, so both ends of the window are read through the same lag and
the window is 2 us for any shape of current. The reference and ``dsw``
switches switch through gate resistors, and ``dsw`` lags the reference
switch by about 40 ns, so that at the end of the window the reference
switch holds ``det`` before ``dsw`` lets go. Range and test requests pass
two flip-flops and a third stage, and are taken at 3.625 us only when the
last two synchronised samples agree. Otherwise the previous range or mode
is kept for one more frame. After a release ``valid`` stays low until a
window has been sampled on the range and mode that the pins asked for, which
is the second frame. ``valid`` ends 125 ns before the ``z`` clamp closes,
so ``out`` holds for an ADC that samples on the falling edge.

``range`` selects the feedback groups, which add up: group A (1 pF) is
always in, ``en_b`` adds B from range 1, ``en_c`` adds C from range 2 and
``en_d`` adds D on range 3. A group's select lines rise in about 150 ns and
fall in about 30 ns, and its park lines rise in about 150 ns, so select and
park switches break before they make.

In the 1 pF range a full-scale current of 0.75 uA moves ``o`` by 1.5 V over
the window with the nominal MIM capacitance; the MIM corners scale that
change inversely, and the ranges scale it by 2. The change at ``out`` is the
change of ``o`` times the output-path gain, stated as 0.976: the two
followers and the capacitive dividers of Cls and C2. Against 0.976 times
I*t over the corner's own feedback capacitance, the charge gain at ``out``
reads -1.02 to -0.25 % (``channel``, three corners, core extracted). The
test step at ``out`` reads -0.59 to +0.17 % against 0.976 (``test_mode``,
three corners, core extracted).

The figure shows the phases of a test frame as the sequencer makes them in
Icarus Verilog (``make figures``, ``scripts/plot_timing.py``).

.. image:: frame_timing.png

3.1 Test mode
   With ``test_en`` high, the next frame taken is a test frame: ``tp_lo``
   pulls the bottom of the 0.5 pF test plate from ``vref`` towards ``vss``
   with about 1 uA, so that the plate falls in about 0.5 us inside the
   window and ``det`` follows it as it follows a photocurrent, and the plate
   puts ``vref`` times 0.5 pF onto ``det``. ``o`` steps by 0.5, 0.25, 0.125
   and 0.0625 V on ranges 0 to 3. Read against a dark frame, the step checks
   the gain of every range without light: -0.52 to 0.00 % from ``vref``
   times Ct over Cf at ``o``, and -0.59 to 0.17 % through the stated 0.976
   at ``out`` (``test_mode``, three corners, core extracted). ``det`` moves
   by at most 0.89 to 1.56 mV during the step over the ranges and corners,
   and the guard does not trip. The
   photocurrent adds to the step, so a test frame is read in the dark or
   against a frame of the same light.

3.2 Reset and power-down
   ``rst_n`` low or ``pd`` high holds the channel. The hold takes effect at
   once: ``rst`` ties ``det`` to ``vref``, every other switch opens,
   ``dsw`` among them, ``valid`` and ``overrange`` fall, and the range goes
   to 0. Then one step on each rising clock edge: two edges later the
   auto-zero, the short, the ``x`` clamp and the test plate's return close,
   then ``pre``, then the ``z`` clamp, then the hold tracks. A reset inside
   a window therefore leaves ``det`` within 0.79 to 1.02 mV of ``vref``
   (``reset_window``, half scale on range 0 and in a test frame), and the
   reset is asynchronous: with no clock, the outputs stand at the first
   step.

   With ``pd`` high the bias is turned off on its sixth rising clock edge,
   once ``rst`` holds ``det``, and stays off through a reset. Asleep the
   channel takes 37 nA at 27 C and 53 nA at 95 C from
   ``vdda`` and ``vddd``, the bias source's current included (typical,
   the sequencer's own leakage not included). From ``pd`` rising in a
   window at 3/4 of full scale, through the sleep with 6 uA of light, to
   frame 0, ``det`` stays within 1.08 to 1.62 mV of ``vref``. Every release, of ``pd``, of
   ``rst_n`` or at power-up, shorts the bias filter for 8 rising edges so
   that the bias lines settle in 2 us, and frame 0 begins on the tenth
   rising edge after the release. The first ``valid`` comes 2.45 frames
   after ``pd`` falls, and its reading is within 0.425 to 0.751 mV of a settled one
   (``power_down``, 3/4 of full scale on range 0).

3.3 Overload guard
   Above about 1.3 times full scale the loop runs out of swing before the
   window closes and would let go of ``det``. A comparator trips when
   ``det`` falls 40.5 to 48.5 mV below ``vref`` (designed 45 mV, 5 uA through
   9 kOhm in one half of a PMOS pair; mean less and plus 3 sigma of 30
   mismatch samples at the typical corner, 35.5 and 53.9 mV). The trip sets a latch, which closes a
   switch from ``vref`` to ``det``, opens ``dsw`` through the drivers so
   that the integration stops, pulls ``x`` up once its clamp is open, and
   raises ``over`` at ``vddd``. It responds in 14.9 to 15.0 ns to ``det`` falling
   at 5.6 mV/ns (10 times full scale on range 3). The latch is cleared
   while the reference switch holds ``det``, by ``arm``, which falls
   33 to 94 ns after the reference switch's gate passes two thirds of
   ``vdda``. The sequencer takes ``over`` at the hold's opening and shows
   it as ``overrange`` with ``valid``. The guard adds at most 17.3 fF
   and 0.011 pA to ``det`` and takes at most 16.2 uA.

   A flagged frame stops integrating at the trip, once ``o`` is near its
   top, so its held ``out`` stands at 2.78 to 3.30 V over the corners, above
   the 2.48 V top of the linear range (about 1.6 times full scale at the
   typical corner). In the ``overload`` bench ``det`` falls at most 56.9 to
   70.3 mV below ``vref`` up to 4 times full scale, and no lower than 0.914
   to 0.938 V at 10 times; the least of the flagged readings lies 620 to
   1043 mV above the full-scale one, over the corners and ranges. The
   half-scale frame after the overloads reads within 0.49 mV of the one
   before, and ``overrange`` rises on the frames at 2, 4 and 10 times full
   scale and on no other (0 wrong flags). The figure gives the held
   change at ``out`` in full scales, and the lowest ``det``, against the
   current on ranges 0 and 3 at the typical corner, from the ``overload``
   runs of the CI run (2026-12-20) by ``scripts/plot_overload.py``
   (``make overload-figure`` runs them again).

   .. image:: overload_transfer.png

4 Characteristics
-----------------

The following table gives the figures of ``signoff run signoff/rssi.toml``
in ``.ci/run`` on a fresh clone (2026-12-20), with the integrator core
extracted and the other blocks as schematics, over the typical (tt, 3.3 V,
27 C), slow (ss, 3.0 V, -40 C, MIM +10 %) and fast (ff, 3.6 V, 95 C, MIM
-10 %) corners. Where a row runs several ranges, the least and greatest
value over them is given. The gain ratios, the guard's mismatch rows, noise,
power and the power-down current are specified at the typical corner only.
The phase margins come from a bench that repeats the core's network around
a probe as schematic, with the loads that extraction gives. The CI run of
the present design on a fresh clone (2026-12-24), whose core has taller
substrate taps (design notes, section 8.5), gave every row the same status;
of each row's least and greatest value over the corners, none moved by more
than 1.2 % (``model_agreement``'s greatest, 2.728 to 2.76 mV) or, where it
was 0, by more than 0.0002. The table's single corners were not compared.

The charge-gain rows (at ``o``, at ``out`` through 0.976, the first reading
under ``valid`` and 20 nA against a dark frame) are taken against I*t over
the corner's own feedback capacitance, two MIM units at the corner's area
capacitance. Against the nominal capacitance, the gain follows the MIM's
spread (+10 % at slow, -10 % at fast) in inverse proportion.

==============================================  ==========  ===============  ===============  ===============  ======
Characteristic                                  Limit       typical          slow             fast             Unit
==============================================  ==========  ===============  ===============  ===============  ======
open-loop DC gain at mid-swing                  >= 60       72.97            73.21            72.48            dB
``det`` change over 1.5 V of ``o``, 1 pF        <= 2        1.25             1.08             1.52             mV
``det`` change at full scale, every range       <= 2        0.99 to 1.25     0.97 to 1.08     1.00 to 1.52     mV
``det`` from ``vref``, window, ranges 0 and 3   <= 2        2.47 to 6.32     2.25 to 6.18     2.78 to 6.64     mV
``det`` at the reset edges, range 3             <= 2        6.00             6.06             6.34             mV
``det`` at the reset edges after a dark frame   <= 2        0.37 to 0.45     0.26 to 0.27     0.67 to 0.89     mV
phase margin in reset, every range              >= 45       49.5 to 54.3     48.2 to 53.3     50.8 to 55.2     deg
phase margin in integration, every range        >= 45       70.7 to 79.6     69.7 to 78.7     71.6 to 80.6     deg
charge gain at ``o``, 1 pF range                -3 to 3     -0.56            -0.48            -0.66            %
charge gain at ``out`` through 0.976            -3 to 3     -0.62            -0.25            -1.02            %
first reading under ``valid`` at ``out``        -3 to 3     -0.62            -0.25            -1.02            %
20 nA at ``out`` against a dark frame           -3 to 3     -0.39            0.14             -1.06            %
settling of ``out`` into 2 pF at ``valid``      <= 1        0.255            0.209            0.310            mV
change of ``out`` 20 ns after ``valid`` falls   <= 1        0.001            0.000            0.000            mV
INL from eight currents, every range            <= 1        0.022 to 0.025   0.049 to 0.061   0.050 to 0.055   %
ramp across the window against its charge       -1 to 1     -0.09            -0.36            -0.15            %
test step at ``o``, every range                 -2 to 2     -0.39 to -0.08   -0.27 to 0.00    -0.52 to -0.14   %
test step at ``out`` through 0.976              -2 to 2     -0.26 to -0.04   -0.04 to 0.17    -0.59 to -0.46   %
``det`` during the test step, every range       <= 5        0.89 to 1.37     0.99 to 1.37     1.05 to 1.56     mV
PMOS source margin at the top of ``o``          >= 0        125              104              141              mV
guard trip point below ``vref``                 30 to 60    45.0             48.5             40.5             mV
guard response, ``det`` falling 5.6 mV/ns       <= 30       14.9             15.0             14.9             ns
``arm`` after the reference switch's gate       >= 0        59               94               33               ns
guard's capacitance on ``det``                  <= 20       16.3             15.5             17.3             fF
guard's leakage into ``det``                    <= 1        0.001            0.000            0.011            pA
guard's supply current                          <= 20       15.9             15.7             16.2             uA
guard trips, test frames, every range           0           0                0                0
guard trips, full scale, every range            0           0                0                0
wrong ``overrange`` flags, ranges 0 and 3       0           0                0                0
``det`` below ``vref`` up to 4 x full scale     <= 200      61.8 to 64.6     66.2 to 70.3     56.9 to 57.6     mV
lowest ``det`` at 10 x full scale               >= 0.5      0.918 to 0.934   0.914 to 0.938   0.924 to 0.928   V
held change over full scale's, overloaded       >= 0        840 to 842       620              1038 to 1043     mV
half scale after the overloads                  <= 1        0.276 to 0.413   0.419 to 0.490   0.001 to 0.343   mV
``det`` after ``rst_n`` falls in a window       <= 2        0.85             0.79             1.02             mV
``det`` in power-down                           <= 2        1.30             1.08             1.62             mV
first reading after ``pd`` falls                <= 1        0.631            0.425            0.751            mV
``pd`` falling to the first ``valid``           <= 10       2.45             2.45             2.45             frames
model against circuit, full-scale ``out``       <= 10       1.36             1.39             2.73             mV
gain ratio 2:1, mean and mean + 3 sigma         -1 to 1     0.01, 0.19                                         %
gain ratio 4:1, mean and mean + 3 sigma         -1 to 1     0.02, 0.24                                         %
gain ratio 8:1, mean and mean + 3 sigma         -1 to 1     -0.01, 0.23                                        %
guard trip point, mean -/+ 3 sigma, 30 samples  30 to 60    35.5 to 53.9                                       mV
guard trips, range 3, 30 samples                0           0
input-referred noise, 27 and 95 C, estimate     <= 1200     722, 802                                           e-
power at 3.3 V, 27 C                            <= 1.0      0.790                                              mW
power-down current, 27 C                        <= 1000     37                                                 nA
power-down current, 95 C                        <= 1000     53                                                 nA
==============================================  ==========  ===============  ===============  ===============  ======

Two rows miss their limit: ``det`` from ``vref`` in the window at full scale
on ranges 0 and 3, and at the reset edges on range 3, where the figure is
the window's own offset (section 9). Every other row is met.

The noise estimate at 27 C is made of the following terms, from the
``noise`` bench of the same run: the double-sampled amplifier and coupling
noise 482 e-, the output follower 436 e-, the ``x`` and ``z`` clamps 235 and
206 e-, the auto-zero residue 41 e-, the reference 22 e- and the test plate
6 e-, 722 e- in all (802 e- at 95 C). The output follower's term is
integrated from 160 Hz, because a reading is referred to a dark level taken
at most 1 ms earlier. The ``x`` clamp's kT/C is sampled out by the later
``z`` clamp, but it is kept in the estimate as an upper bound.

5 Frame
-------

The figure shows five frames of the ``channel`` bench at the typical corner
with the core extracted: two at 3/4 of full scale, one at full scale, a dark
frame and one at 20 nA on the 1 pF range, from the ``channel`` run of the
CI run (2026-12-20), written by ``scripts/plot_frame.py`` (``make channel``
writes the same plot into ``build/``).

.. image:: channel_frame.png

6 Layout
--------

The integrator core is drawn by ``layout/integrator_core.py`` from the kit's
PCells: the 16 bank units in a 4 x 4 common centroid inside a ring of dummy
units, Cc and Ct beside them, and one row of devices below the buses. It is
218.8 by 198.3 um, 43,388 um², and ``signoff run signoff/integrator_core.toml`` passes DRC, LVS and
the extracted open-loop gain (row ``core_gain``, 72.5 to 73.2 dB over the three corners).
Every part of each MOS's Activ lies within 20 um of a tie of its well or of
the substrate, as the kit's latch-up rules LU.a and LU.b ask: ``make layout``
bounds the distance at 19.24 um in the substrate and 15.21 um in an NWell,
and stops above 20 um.

.. image:: integrator_core_layout.png

7 Model
-------

``model/rssi_channel_model.sv`` is a real-number SystemVerilog model of the
analog channel, driven by the phases of ``rtl/rssi_sequencer.sv`` in Icarus
Verilog. The window opens when ``clamp`` falls, the ``x`` clamp's release,
and closes when ``sample`` falls. The charge of the photocurrent over the window, plus Ct times
``vref`` in a test frame and a seeded normal charge of the input noise, is
held at ``out`` as

.. code-block:: text

   out = dark_level + path_gain * Q / (Cf * (1 + (1 + Cin/Cf) / amp_gain))

clipped to ``out_low`` and ``out_high``, where Cf is the unit capacitance
times the units of the groups that the range selects. Once the charge would
take ``o`` more than ``trip_change`` (1.9 V) above its level at the window's
start, the model's guard trips: the charge stops there, ``over`` rises
``trip_delay`` (30 ns) later, and ``rst`` clears it after ``arm_delay``
(40 ns), so the sequencer flags the frame as the circuit's does.

The ``model`` bench fits the parameters at each corner from its own runs of
the blocks, with the core extracted: the amplifier's DC gain from
``amp_gain``, the capacitance of each range and of the test unit from a
small-signal run at 10 kHz, and the dark level and the output-path gain from
a dark and a half-scale frame of a phase-driven channel run on range 0. The
noise is the ``noise`` bench's estimate at the corner (27 C at the typical
corner), taken as a fixed value. The model is then compared with the same transistor run on
the full-scale frame that follows. The following table gives the fitted
parameters of the CI run (2026-12-20) and the model's distance from the
transistors (row ``model_agreement``, at most 10 mV).

=================================  ===========  ===========  ===========
Parameter                          typical      slow         fast
=================================  ===========  ===========  ===========
``amp_gain`` (V/V)                 4452         4575         4210
``units_a`` (MIM units)            2.008        2.006        2.009
``units_b``                        2.007        2.006        2.008
``units_c``                        4.015        4.013        4.018
``units_d``                        8.036        8.031        8.042
``units_test``                     1.003        1.003        1.004
``unit_cap`` (pF)                  0.4998       0.5495       0.4501
``input_cap`` (pF)                 1.5          1.5          1.5
``dark_level`` (V)                 0.7112       0.8315       0.5786
``path_gain``                      0.9760       0.9791       0.9730
``out_low``, ``out_high`` (V)      0.58, 2.48   0.58, 2.48   0.58, 2.48
``noise_electrons`` (e-)           723          661          772
full-scale ``out``, model (V)      2.1693       2.1629       2.1915
full-scale ``out``, circuit (V)    2.1707       2.1643       2.1942
``error_mv`` (mV)                  1.36         1.39         2.73
=================================  ===========  ===========  ===========

The sweeps run the model with these parameters over 64 levels and from
20 nA to twice full scale on every range and at every corner
(``make sweeps``, ``scripts/sweeps.py``). Below its clip the model is linear,
so its INL is its seeded noise, 0.003 to 0.025 % of full scale.

.. image:: model_transfer.png

.. image:: model_inl.png

8 Sequencer
-----------

``rtl/rssi_sequencer.sv`` is synthesised and routed by the kit's stock
OpenROAD flow (``make flow``, ``flow/run_flow.py``) and timed at the kit's
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5 % derate
at the 4 MHz clock, both edges used. In the CI run (2026-12-20) the flow
ends with no violations,
and the worst slack is +0.309 ns at the slow and +0.101 ns at the fast
library. The phase outputs are held to 25 ns after their clock edge, so the
2 us window moves by at most 1.25 %. The testbench
``tb/sequencer_bench.sv`` checks every phase edge against the frame table,
``valid`` after reset, the first reading under ``valid`` through the model,
a range change every frame, test frames, skewed range and test requests
near the taking edge, every held output at every edge of a reset and of a
power-down (inside a window too, while asleep, and with both), the bias's
sleep and wake, and ``overrange`` for trips early and late in the window
and on frames that do not trip (row ``logic_bench``, 0 failures),
and ``tb/sequencer_reset.sv`` checks every output for unknown values at
every clock edge after a reset with unknown and toggling inputs (row
``logic_reset``, 0 unknown outputs).

9 Limitations
-------------

The photodiode bias holds within the specified 2 mV in the dark (0.06 mV
from ``vref`` in the window, and 0.73 to 1.06 mV for about 3 ns at the ``x``
clamp's release), but not at full scale: 2.25 to 2.78 mV on range 0
and 6.18 to 6.64 mV on range 3 over the three corners (``integrate``, core
extracted), and up to 8.0 mV on range 3 at ss and 95 C (design notes,
section 7.4). About 1.5 mV of the range 3 figure is the photocurrent through
the reference source and the two switches, and the rest is the amplifier's
output current over its transconductance, which would need about three
times the amplifier current to halve (design notes, section 6.1). The same
offset stands at the hand-over from the reference switch to the loop in
every frame.

A frame that trips the guard stops integrating at the trip, so its held
change lies above that of full scale and says only that the light exceeded
the range; ``overrange`` marks it. The ``overload`` bench goes up to 10 times
full scale on ranges 0 and 3. Light above about 13 times full scale on range
0 trips the guard while the ``x`` clamp is still closed; the pull-up on
``x`` then waits for the clamp to open.

The power-down current is that of the channel's transistors: the sequencer
runs as RTL in the benches, so its own leakage is not in the figure.

A slip that ties the PMOS cascode gate of the amplifier to ``vbp`` leaves
the gain near 66 dB and is caught by the headroom row, not by the gain row.
