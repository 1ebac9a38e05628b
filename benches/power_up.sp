power_up: whole channel, vdda ramped with the logic supply absent
* ----------------------------------------------------------------------------
* power_up.sp
* Channel power-up with vddd held at 0
* ----------------------------------------------------------------------------

* The record runs this deck with vddd = 0, so the supply of the sequencer and
* of the switch drivers, every logic pin and every bridge level sit at 0 V.
* vdda is turned into a ramp from 0 V by alter before the run, because the
* shared bench supply is a DC source. Every shifter output must stay low, or
* a switch closes. With tp_hi and tp_lo both closed vref is shorted to vss,
* and with pre and short both closed vref is tied to o.

.param vddd = 1.2
.param ramp_time = 10u

.csparam ramp = {ramp_time}
.csparam supply = {vdd}

.include bench_env.inc
.include clock_drive.inc
.include sequencer_drive.inc
.include ../cells/rssi_channel.spice

* range 0, no test frames
Vr1    range1_s  0 0
Vr0    range0_s  0 0
Vten   test_en_s 0 0
Rr1    range1_s  range1  50
Rr0    range0_s  range0  50
Rten   test_en_s test_en 50

* dark
Ipd    det 0 0

Xdut   vdda vddd 0 det vref ibias out over
+      az_l rst_l tp_hi_l tp_lo_l clamp_l clamp_z_l sample_l dsw_l short_l pre_l en_b_l en_c_l en_d_l sleep_l wake_l
+      rssi_channel

.control
* The shared abstol of 100 pA is above the currents that settle the latches in
* a slow ramp (the 10 fF power-up capacitor carries 36 pA at 1 ms), so this
* run tightens it.
option abstol=1e-13
alter @vdda[pwl] = [ 0 0 $&ramp $&supply ]
let stop = ramp + 2u
let step = ramp / 2000
tran $&step $&stop

* highest out and lowest out_n of every shifter
* out_n of sample, of the range lines and of sleep and wake leaves
* channel_drivers and so carries the channel's net name. Every other out_n is
* internal to it.
set internal = ( az rst tp_hi tp_lo clamp clamp_z dsw short pre )
set wired = ( sample en_b en_c en_d sleep wake )
let last = length(time) - 1
let ls_out_max_v = -1
let ls_complement_end_min_v = 1e3
foreach line $internal $wired
  let peak = vecmax(v(xdut.{$line}))
  if peak gt ls_out_max_v
    let ls_out_max_v = peak
  end
end
foreach line $internal
  let settled = v(xdut.xdrv.{$line}_n)[last]
  if settled lt ls_complement_end_min_v
    let ls_complement_end_min_v = settled
  end
end
foreach line $wired
  let settled = v(xdut.{$line}_n)[last]
  if settled lt ls_complement_end_min_v
    let ls_complement_end_min_v = settled
  end
end
let vdda_end_v = v(vdda)[last]
print ls_out_max_v ls_complement_end_min_v vdda_end_v

* dsw reaches its switch through two inverters at vdda, not straight from
* its shifter, so that gate is checked as well
let dsw_gate_max_v = vecmax(v(xdut.xcore.dsw_g))
print dsw_gate_max_v

* reference current, peak over the ramp and at its end
let vref_current_max_ua = 1e6 * vecmax(abs(i(vref)))
let vref_current_end_ua = 1e6 * abs(i(vref)[last])
print vref_current_max_ua vref_current_end_ua
.endc
