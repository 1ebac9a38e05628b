guard: overload guard alone, trip point, response, load on det and leakage
* ----------------------------------------------------------------------------
* guard.sp
* Overload guard block: trip point, response, load and leakage
* ----------------------------------------------------------------------------

* Three guards share the bias mirror and vref, each with its own vdda source.
* Guard 1 watches det1 (1 pF): a 25 fC charge step, compared with det_ref,
* gives the capacitance that the guard adds, and a 2 mV/us ramp from there
* gives the trip point. Guard 2 watches det2 (10.8 pF, range 3 with o at its
* top): the same ramp, then after a clear a 60 uA step (10 times full scale,
* 5.6 mV/ns) gives the response from its own trip point to the guard switch
* and the lowest det. Guard 3 is held at 8 mV below vref for its leakage and
* idle current.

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
Xbias  ibias vbp vcp vcn vdda 0  bias_mirror

* arm: low until 0.5 us, then a clear of guards 1 and 2 at 20 us
Varm   arm_s  0 PWL(0 0 0.5u 0 0.502u {vdd} 20u {vdd} 20.002u 0 21u 0 21.002u {vdd})
Rarm   arm_s  arm 50
Varm3  arm3_s 0 PWL(0 0 0.5u 0 0.502u {vdd})
Rarm3  arm3_s arm3 50

* detector nodes, each held towards vref only by 1 GOhm
Cdet1  det1   0 1p
Rdet1  det1   vref 1g
Cref1  det_ref 0 1p
Rref1  det_ref vref 1g
Cdet2  det2   0 10.8p
Rdet2  det2   vref 1g

* 25 mV steps at 1 us, then 2 mV/us ramps; 60 uA into det2 from 22 us
Istep1 det1    0 PULSE(0 1u 1u 1n 1n 24n 1)
Istpr  det_ref 0 PULSE(0 1u 1u 1n 1n 24n 1)
Iramp1 det1    0 PWL(0 0 1.1u 0 1.101u 2n)
Istep2 det2    0 PULSE(0 10.8u 1u 1n 1n 24n 1)
Iramp2 det2    0 PWL(0 0 1.1u 0 1.101u 21.6n 20u 21.6n 20.001u 0 22u 0 22.002u 60u)

* guard 3 at the window's largest offset, beside a bare node
Vdet3  det3   0 0.992
Vbare  bare3  0 0.992

Xg1    det1 vref arm  vbp trip1 over1 vdda1 vddd 0  overload_guard
Xg2    det2 vref arm  vbp trip2 over2 vdda2 vddd 0  overload_guard
Xg3    det3 vref arm3 vbp trip3 over3 vdda3 vddd 0  overload_guard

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
tran 1n 22.4u
let half = v(vdda)[0] / 2
let logic_half = v(vddd)[0] / 2

* capacitance added to det1, from the same charge on 1 pF
meas tran det1_before FIND v(det1) AT=0.99u
meas tran det1_after FIND v(det1) AT=1.05u
meas tran ref_before FIND v(det_ref) AT=0.99u
meas tran ref_after FIND v(det_ref) AT=1.05u
let det_cap_ff = 1000 * ((ref_before - ref_after) / (det1_before - det1_after) - 1)
print det_cap_ff

* trip point of guard 1, det1 below vref where the latch sets
meas tran t_trip1 WHEN v(trip1)=$&half RISE=1
meas tran det1_trip FIND v(det1) AT=$&t_trip1
meas tran vref_trip FIND v(vref) AT=$&t_trip1
let trip_mv = 1000 * (vref_trip - det1_trip)
print trip_mv

* flag at vddd after the trip, and cleared by arm
meas tran over_set FIND v(over1) AT=19.9u
meas tran over_clear FIND v(over1) AT=20.9u
let flag_errors = (over_set lt logic_half) + (over_clear gt logic_half)
print flag_errors

* response of guard 2 at 5.6 mV/ns, from its own trip point
meas tran t_trip2 WHEN v(trip2)=$&half RISE=1
meas tran det2_trip FIND v(det2) AT=$&t_trip2
let det2_level = det2_trip
meas tran t_cross WHEN v(det2)=$&det2_level FALL=1 FROM=22u
meas tran t_on WHEN v(trip2)=$&half RISE=1 FROM=22u
let response_ns = 1e9 * (t_on - t_cross)
print response_ns
meas tran det2_low MIN v(det2) FROM=22u TO=22.4u
meas tran vref_step FIND v(vref) AT=21.9u
let fast_det_mv = 1000 * (vref_step - det2_low)
print fast_det_mv

* guard 3: leakage into det and idle current, and guard 1 tripped
meas tran det_leak AVG i(Vdet3) FROM=3u TO=10u
meas tran bare_leak AVG i(Vbare) FROM=3u TO=10u
let det_leak_pa = 1e12 * abs(det_leak - bare_leak)
print det_leak_pa
meas tran idle_current AVG i(Vdda3) FROM=3u TO=10u
meas tran tripped_current AVG i(Vdda2) FROM=22.2u TO=22.4u
let supply_ua = -1e6 * min(idle_current, tripped_current)
print supply_ua
.endc
