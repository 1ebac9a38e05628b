guard: overload guard alone, trip point, response, load on det and leakage
* ----------------------------------------------------------------------------
* guard.sp
* Overload guard block: trip point, response, load and leakage
* ----------------------------------------------------------------------------

* Three guards share the bias mirror and vref, each with its own vdda source.
* Guard 2 watches det2, 10.8 pF as on range 3 with o at its top. A DC sweep
* of det2 gives the trip point, and in the transient a 60 uA step (10 times
* full scale, 5.6 mV/ns) gives the response from that trip point to the guard
* switch and the lowest det. Guard 1 watches det1 (1 pF): a 25 fC step,
* compared with the bare det_ref, gives the capacitance that the guard adds,
* and a trip then sets and clears its flag. Guard 3 is held 8 mV below vref,
* the window's largest offset, for its leakage and idle current.

.param vddd = 1.2

* supplies, reference and bias
Vdda   vdda   0 {vdd}
Vdda1  vdda1  0 {vdd}
Vdda2  vdda2  0 {vdd}
Vdda3  vdda3  0 {vdd}
Vddd   vddd   0 {vddd}
Vref   vref_s 0 1.0
Rref   vref_s vref 100
Cref   vref   0 100p
Ibias  vdda ibias 5u
Rbias  vdda ibias 50meg
Xbias  ibias vbp vcp vcn 0 vdda 0 vdda vdda 0  bias_mirror

* arm: high from 0.2 us, and a clear at 1.5 us
Varm   arm_s  0 PWL(0 0 0.2u 0 0.202u {vdd} 1.5u {vdd} 1.502u 0)
Rarm   arm_s  arm 50

* detector nodes, held only through 1 GOhm
Cdet1  det1    0 1p
Rdet1  det1    vref 1g
Cref1  det_ref 0 1p
Rref1  det_ref vref 1g
Cdet2  det2    0 10.8p
Rdet2  det2    hold2 1g
Vone   one     0 1.0
Vdrop2 one     hold2 0

* 25 fC onto det1 and det_ref at 0.5 us, then 100 fC onto det1 to trip it,
* and 60 uA from det2 at 0.6 us
Istep1 det1    0 PWL(0 0 0.5u 0 0.501u 1u 0.524u 1u 0.525u 0 0.6u 0 0.601u 1u 0.7u 1u 0.701u 0)
Istpr  det_ref 0 PWL(0 0 0.5u 0 0.501u 1u 0.524u 1u 0.525u 0)
Ifast  det2    0 PWL(0 0 0.6u 0 0.602u 60u 0.8u 60u 0.802u 0)

* guard 3 beside a bare node
Vdet3  det3   0 0.992
Vbare  bare3  0 0.992

Xg1    det1 vref arm vbp trip1 over1 vdda1 vddd 0  overload_guard
Xg2    det2 vref arm vbp trip2 over2 vdda2 vddd 0  overload_guard
Xg3    det3 vref arm vbp trip3 over3 vdda3 vddd 0  overload_guard

* next stages: the dsw gate of the drivers, the sequencer's input
Ctrip1 trip1 0 5f
Ctrip2 trip2 0 5f
Ctrip3 trip3 0 5f
Cover1 over1 0 2f
Cover2 over2 0 2f
Cover3 over3 0 2f

* The project's 1 TOhm shunt on every node, there for the channel's floating
* nodes, would read as picoamperes of leakage here. No node of this bench
* floats.
.option rshunt=1e30

.control

* trip point of guard 2's comparator, swept 100 mV down from vref in 0.25 mV
* steps while arm holds the latch clear. The count of tripped steps gives
* the trip point, so a comparator that never trips reads 100 mV.
dc Vdrop2 0 0.1 0.25m
let half = v(vdda)[0] / 2
let tripped = v(xg2.cmp) gt half
let trip_mv = 100.25 * (1 - mean(tripped))
print trip_mv
set trip_level = $&trip_mv

tran 0.5n 2.1u
let half = v(vdda)[0] / 2
let logic_half = v(vddd)[0] / 2

* capacitance added to det1, from the same charge on 1 pF
meas tran det1_before FIND v(det1) AT=0.49u
meas tran det1_after FIND v(det1) AT=0.55u
meas tran ref_before FIND v(det_ref) AT=0.49u
meas tran ref_after FIND v(det_ref) AT=0.55u
let det_cap_ff = 1000 * ((ref_before - ref_after) / (det1_before - det1_after) - 1)
print det_cap_ff

* flag at vddd while tripped, and cleared by arm
meas tran over_set FIND v(over1) AT=1.4u
meas tran over_clear FIND v(over1) AT=2.0u
let flag_errors = (over_set lt logic_half) + (over_clear gt logic_half)
print flag_errors

* response of guard 2 at 5.6 mV/ns, from its own trip point
meas tran vref_step FIND v(vref) AT=0.59u
let det2_level = vref_step - $trip_level / 1000
* A guard that never trips keeps these, and reads a response of a second.
let t_cross = 0
let t_on = 1
meas tran t_cross WHEN v(det2)=$&det2_level FALL=1 FROM=0.6u
meas tran t_on WHEN v(trip2)=$&half RISE=1 FROM=0.6u
let response_ns = 1e9 * (t_on - t_cross)
print response_ns
meas tran det2_low MIN v(det2) FROM=0.6u TO=0.8u
let fast_det_mv = 1000 * (vref_step - det2_low)
print fast_det_mv

* guard 3: leakage into det and idle current, and guard 2 holding 60 uA
meas tran det_leak AVG i(Vdet3) FROM=0.3u TO=0.45u
meas tran bare_leak AVG i(Vbare) FROM=0.3u TO=0.45u
let det_leak_pa = 1e12 * abs(det_leak - bare_leak)
print det_leak_pa
meas tran idle_current AVG i(Vdda3) FROM=0.3u TO=0.45u
meas tran tripped_current AVG i(Vdda2) FROM=0.7u TO=0.8u
let supply_ua = -1e6 * min(idle_current, tripped_current)
print supply_ua
.endc
