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
(section 6), and every bench that runs it simulates its extracted netlist.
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
the window, and the ranges scale by 2. The change at ``out`` is the change of
``o`` times the output-path gain, stated as 0.976: the two followers and the
capacitive dividers of Cls and C2. @PATHGAIN@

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
   the gain of every range without light: @TESTSTEP_O@ % from ``vref``
   times Ct over Cf at ``o``, and @TESTSTEP_OUT@ % through the stated 0.976
   at ``out`` (``test_mode``, three corners, core extracted). ``det`` moves
   by at most @DIP@ mV during the step, and the guard does not trip. The
   photocurrent adds to the step, so a test frame is read in the dark or
   against a frame of the same light.

3.2 Reset and power-down
   ``rst_n`` low or ``pd`` high holds the channel. The hold takes effect at
   once: ``rst`` ties ``det`` to ``vref``, every other switch opens,
   ``dsw`` among them, ``valid`` and ``overrange`` fall, and the range goes
   to 0. Then one step on each rising clock edge: two edges later the
   auto-zero, the short, the ``x`` clamp and the test plate's return close,
   then ``pre``, then the ``z`` clamp, then the hold tracks. A reset inside
   a window therefore leaves ``det`` within @RESETWIN@ mV of ``vref``
   (``reset_window``, half scale on range 0 and in a test frame), and the
   reset is asynchronous: with no clock, the outputs stand at the first
   step.

   With ``pd`` high the bias is turned off on its sixth rising clock edge,
   once ``rst`` holds ``det``, and stays off through a reset. Asleep the
   channel takes @PDCUR27@ nA at 27 C and @PDCUR95@ nA at 95 C from
   ``vdda`` and ``vddd``, the bias source's current included (typical,
   the sequencer's own leakage not included), and ``det`` stays within
   @PDDET@ mV of ``vref`` with 6 uA of light. Every release, of ``pd``, of
   ``rst_n`` or at power-up, shorts the bias filter for 8 rising edges so
   that the bias lines settle in 2 us, and frame 0 begins on the tenth
   rising edge after the release. The first ``valid`` comes @WAKEF@ frames
   after ``pd`` falls, and its reading is within @WAKE@ mV of a settled one
   (``power_down``, 3/4 of full scale on range 0).

3.3 Overload guard
   Above about 1.3 times full scale the loop runs out of swing before the
   window closes and would let go of ``det``. A comparator trips when
   ``det`` falls @TRIP@ mV below ``vref`` (designed 45 mV, 5 uA through
   9 kOhm in one half of a PMOS pair; @TRIP3S@ mV as mean and 3 sigma of 30
   mismatch samples at each corner). The trip sets a latch, which closes a
   switch from ``vref`` to ``det``, opens ``dsw`` through the drivers so
   that the integration stops, pulls ``x`` up once its clamp is open, and
   raises ``over`` at ``vddd``. It responds in @RESP@ ns to ``det`` falling
   at 5.6 mV/ns (10 times full scale on range 3). The latch is cleared
   while the reference switch holds ``det``, by ``arm``, which falls
   @ARMLAG@ ns after the reference switch's gate passes two thirds of
   ``vdda``. The sequencer takes ``over`` at the hold's opening and shows
   it as ``overrange`` with ``valid``. The guard adds at most @DETLOAD@ fF
   and @LEAK@ pA to ``det`` and takes at most @GUARDI@ uA.

   In the ``overload`` bench ``det`` stays within @OVDET@ mV of ``vref`` up
   to 4 times full scale and above @OVFAR@ V at 10 times, and the flagged
   readings stay above the full-scale one (at least @OVHELD@ mV more). The
   half-scale frame after the overloads reads within @OVREC@ mV of the one
   before, and ``overrange`` rises on the frames at 2, 4 and 10 times full
   scale and on no other (@OVFLAG@ wrong flags). The figure gives the held
   change at ``out`` in full scales, and the lowest ``det``, against the
   current on ranges 0 and 3 at the typical corner (@OVFIGRUN@,
   ``scripts/plot_overload.py``).

   .. image:: overload_transfer.png

4 Characteristics
-----------------

The following table gives the figures of ``signoff run signoff/rssi.toml``
with the integrator core extracted, over the typical (tt, 3.3 V, 27 C), slow
(ss, 3.0 V, -40 C, MIM +10 %) and fast (ff, 3.6 V, 95 C, MIM -10 %) corners.
The phase margins come from a bench that repeats the core's network around a
probe as schematic, with the loads that extraction gives.

Figures are from ``signoff run signoff/rssi.toml`` in ``.ci/run`` on a
fresh clone (2026-12-20), with the integrator core extracted and the other
blocks as schematics. Where a row runs every range, the least and greatest
value over the ranges is given. The gain ratios, noise and power are
specified at the typical corner only.

==============================================  ============  ===============  ===============  ===============  ====
Characteristic                                  Limit         typical          slow             fast             Unit
==============================================  ============  ===============  ===============  ===============  ====
open-loop DC gain at mid-swing                  >= 60         72.97            73.21            72.49            dB
``det`` change over 1.5 V of ``o``, 1 pF        <= 2          1.00             0.99             1.03             mV
``det`` change at full scale, every range       <= 2          1.00 to 1.06     0.99 to 1.01     1.03 to 1.14     mV
``det`` from ``vref``, dark, ranges 0 and 3     <= 2          0.07             0.06 to 0.07     0.11             mV
``det`` from ``vref``, full scale, range 0      <= 2          2.09             1.99             2.31             mV
``det`` from ``vref``, full scale, range 3      <= 2          5.94             5.95             6.16             mV
phase margin in reset, every range              >= 45         49.5 to 54.3     48.2 to 53.3     50.8 to 55.2     deg
phase margin in integration, every range        >= 45         70.7 to 79.6     69.7 to 78.7     71.6 to 80.6     deg
charge gain at ``o``, 1 pF range                -3 to 3       -0.72            -0.62            -0.86            %
charge gain at ``out`` through 0.985            -3 to 3       -0.45            -0.32            -0.68            %
20 nA at ``out`` against a dark frame           -3 to 3       -0.13            +0.08            -0.56            %
settling of ``out`` into 2 pF at ``valid``      <= 1          0.29             0.24             0.35             mV
change of ``out`` 20 ns after ``valid`` falls   <= 1          0.000            0.000            0.001            mV
INL from eight currents, every range            <= 1          0.062 to 0.066   0.100 to 0.113   0.076 to 0.081   %
test step at ``o``, every range                 -2 to 2       0.91 to 1.21     0.70 to 0.98     1.13 to 1.50     %
test step at ``out`` through 0.985              -2 to 2       0.32 to 0.54     0.21 to 0.42     0.38 to 0.53     %
PMOS source margin at the top of ``o``          >= 0          125              105              141              mV
gain ratio 2:1, 3 sigma of 30 samples           -1 to 1       0.24                                               %
gain ratio 4:1, 3 sigma of 30 samples           -1 to 1       0.34                                               %
gain ratio 8:1, 3 sigma of 30 samples           -1 to 1       0.34                                               %
input-referred noise, 27 and 95 C, estimate     <= 1200       661 and 736                                        e-
power at 3.3 V, 27 C                            <= 1.0        0.738                                              mW
model against circuit, full-scale ``out``       <= 10         2.99             3.62             4.10             mV
==============================================  ============  ===============  ===============  ===============  ====

The noise estimate at 27 C is made of the following terms, from the
``noise`` bench: the double-sampled amplifier and coupling noise 406 e-, the output follower 435 e-, the ``x`` and ``z`` clamps 203 and 205 e-, the auto-zero residue 10 e-, the reference 6 e- and the test plate 2 e-, 661 e- in all (736 e- at 95 C). The output follower's term is integrated from
160 Hz, because a reading is referred to a dark level taken at most 1 ms
earlier. The ``x`` clamp's kT/C is sampled out by the later ``z`` clamp, but
it is kept in the estimate as an upper bound.

5 Frame
-------

The figure shows five frames of the ``channel`` bench at the typical corner
with the core extracted: two at 3/4 of full scale, one at full scale, a dark
frame and one at 20 nA on the 1 pF range. It is written by
``scripts/plot_frame.py`` from ``make channel``.

.. image:: channel_frame.png

6 Layout
--------

The integrator core is drawn by ``layout/integrator_core.py`` from the kit's
PCells: the 16 bank units in a 4 x 4 common centroid inside a ring of dummy
units, Cc and Ct beside them, and one row of devices below the buses. It is
218.8 by 198.3 um, 43,388 um², and ``signoff run signoff/integrator_core.toml`` passes DRC, LVS and
the extracted open-loop gain (row ``core_gain``, 72.5 to 73.2 dB over the three corners).

.. image:: integrator_core_layout.png

7 Model
-------

``model/rssi_channel_model.sv`` is a real-number SystemVerilog model of the
analog channel, driven by the phases of ``rtl/rssi_sequencer.sv`` in Icarus
Verilog. The window opens when ``clamp_z`` falls and closes when ``sample``
falls. The charge of the photocurrent over the window, plus Ct times
``vref`` in a test frame and a seeded normal charge of the input noise, is
held at ``out`` as

.. code-block:: text

   out = dark_level + path_gain * Q / (Cf * (1 + (1 + Cin/Cf) / amp_gain))

clipped to ``out_low`` and ``out_high``, where Cf is the unit capacitance
times the units of the groups that the range selects.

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
``amp_gain`` (V/V)                 4453         4576         4211
``units_a`` (MIM units)            2.008        2.006        2.009
``units_b``                        2.007        2.006        2.008
``units_c``                        4.015        4.013        4.018
``units_d``                        8.036        8.031        8.042
``units_test``                     1.003        1.003        1.004
``unit_cap`` (pF)                  0.4998       0.5495       0.4501
``input_cap`` (pF)                 1.5          1.5          1.5
``dark_level`` (V)                 0.7127       0.8327       0.5803
``path_gain``                      0.9895       0.9900       0.9878
``out_low``, ``out_high`` (V)      0.58, 2.48   0.58, 2.48   0.58, 2.48
``noise_electrons`` (e-)           661          614          701
full-scale ``out``, model (V)      2.1909       2.1788       2.2178
full-scale ``out``, circuit (V)    2.1939       2.1825       2.2219
``error_mv`` (mV)                  2.99         3.62         4.10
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
at the 4 MHz clock, both edges used. The flow ends with no violation, and
the worst slack is +0.320 ns at the slow and +0.101 ns at the fast
library, both set by hold. The phase outputs are held to 25 ns after their
clock edge, so the 2 us window moves by at most 1.25 %. The testbench
``tb/sequencer_bench.sv`` checks every phase edge against the frame table,
``valid`` after reset, the first reading under ``valid`` through the model,
a range change every frame, test frames and skewed range and test requests
near the taking edge (row ``logic_bench``, 0 failures), and
``tb/sequencer_reset.sv`` checks every output for unknown values at every
clock edge after a reset with unknown and toggling inputs (row
``logic_reset``, 0 unknown outputs).

9 Limitations
-------------

The photodiode bias holds within the specified 2 mV in the dark (0.06 to
0.11 mV from ``vref`` in the window) and, at full scale on range 0, only at
the slow corner (1.99 mV; 2.09 mV typical and 2.31 mV fast). At full scale
``det`` sits 2.6 to 2.9 mV below ``vref`` on range 1, 3.7 to 4.0 mV on
range 2 and 5.9 to 6.2 mV on range 3 over the three corners (``integrate``,
core extracted), and up to 8.0 mV on range 3 at ss and 95 C (design notes,
section 7.4). About 1.5 mV of the range 3 figure is the photocurrent through
the reference source and the two switches, and the rest is the amplifier's
output current over its transconductance, which would need about three
times the amplifier current to halve (design notes, section 6.1).

Above about four times full scale on range 3, ``o`` reaches its rail before
the window closes, the held change folds back (8 times full scale reads
96 mV below 4 times, typical) and ``det`` falls to about -0.5 V, with no
flag; at the next reset ``o`` peaks about 0.33 V above ``vdda``. The next
frame reads within 0.6 mV of normal (design notes, section 7.3).

The reset is asynchronous and meant for power-up and test (section 3).

A slip that ties the PMOS cascode gate of the amplifier to
``vbp`` leaves the gain at 66 dB and is caught by the headroom row, not by
the gain row.
