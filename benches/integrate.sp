integrate: detector node in the window and at the reset edges
* ----------------------------------------------------------------------------
* integrate.sp
* Detector-node bias, hold and reset kick, one range
* ----------------------------------------------------------------------------

* Frame 0 is dark and frame 1 at full scale, scaled with the corner's MIM so
* that o moves 1.5 V at every corner. The run ends after the reference
* release of frame 2, so the reset that follows the full-scale frame is seen.

.param range_index = 0
.param vddd = 1.2
.param full_scale = {0.75u * pow(2, range_index)}
.param unit_scale = {mim_unit / 0.5p}

.include bench_env.inc
.include phase_drive.inc
.include ../cells/rssi_channel.spice

* range lines and test plate
Venb  en_b_s  0 {vddd * (range_index >= 1)}
Venc  en_c_s  0 {vddd * (range_index >= 2)}
Vend  en_d_s  0 {vddd * (range_index >= 3)}
Vtlo  tp_lo_s 0 0
Renb  en_b_s  en_b_l  50
Renc  en_c_s  en_c_l  50
Rend  en_d_s  en_d_l  50
Rtlo  tp_lo_s tp_lo_l 50

Ipd   det 0 PWL(0 0 4.0u 0 4.01u {full_scale * unit_scale})

Xdut  vdda vddd 0 det vref ibias out over
+     az_l rst_l tp_hi_l tp_lo_l clamp_l clamp_z_l sample_l dsw_l short_l pre_l en_b_l en_c_l en_d_l sleep_l wake_l
+     rssi_channel

* Replica of the amplifier's PMOS source at its own gate voltage, for the
* saturation voltage that the headroom figure is held against
Brep  rep_gate 0 V = v(xdut.vbp)
Vrep  rep_drain 0 {vdd - 0.4}
Xrep  rep_drain rep_gate vdda vdda sg13_hv_pmos w=120u l=2u ng=30

* The bench reads det to tens of uV, so its voltage tolerance is 5 uV
* against the project's 10 uV. At 10 uV mismatch sample 17 stops with
* 'timestep too small' on out at 0.765 us, 15 ns after the detector
* switch's edge.
.option vntol=5e-6

.nodeset v(xdut.xsh.h)=0.6 v(xdut.xsh.hs)=0.6 v(xdut.z)=0
.save v(det) v(vref) v(vdda) v(xdut.o) v(xdut.trip) v(xdut.arm) v(xdut.clamp) v(xdut.sample) v(xdut.xcore.rst_g) v(xdut.xcore.xamp_p1)
.save @n.xrep.nsg13_hv_pmos[vdss]

.control
tran 2n 9.2u 0 10n
let half = v(vdda)[0] / 2
let deviation = v(det) - v(vref)

* windows of frames 0 and 1, from the x clamp release to the sample opening
meas tran t_open0  WHEN v(xdut.clamp)=$&half FALL=1
meas tran t_close0 WHEN v(xdut.sample)=$&half  FALL=1
meas tran t_open1  WHEN v(xdut.clamp)=$&half FALL=2
meas tran t_close1 WHEN v(xdut.sample)=$&half  FALL=2
meas tran dark_high MAX deviation FROM=$&t_open0 TO=$&t_close0
meas tran dark_low  MIN deviation FROM=$&t_open0 TO=$&t_close0
meas tran full_high MAX deviation FROM=$&t_open1 TO=$&t_close1
meas tran full_low  MIN deviation FROM=$&t_open1 TO=$&t_close1
let bias_dark_mv = 1000 * max(abs(dark_high), abs(dark_low))
let bias_full_mv = 1000 * max(abs(full_high), abs(full_low))
let detector_bias_mv = max(bias_dark_mv, bias_full_mv)
print bias_dark_mv bias_full_mv detector_bias_mv

* detector change over a 1.5 V swing, from 5 ns after the reference switch's
* gate has fallen to vref, when the switch is off
meas tran t_release WHEN v(xdut.xcore.rst_g)=1.0 FALL=2
let t_start = t_release + 5n
meas tran det_release FIND v(det) AT=$&t_start
meas tran o_release FIND v(xdut.o) AT=$&t_start
let o_end = o_release + 1.5
meas tran t_end WHEN v(xdut.o)=$&o_end RISE=1 FROM=$&t_start
meas tran det_high MAX v(det) FROM=$&t_start TO=$&t_end
meas tran det_low  MIN v(det) FROM=$&t_start TO=$&t_end
let dev_high = abs(det_high - det_release)
let dev_low = abs(det_low - det_release)
let detector_change_mv = 500 * (dev_high + dev_low + abs(dev_high - dev_low))
print detector_change_mv

* reset edges after the dark frame, up to the full-scale current's start,
* and the whole reset after the full-scale frame, from the sample opening to
* the next reference release
meas tran dark_kick_high MAX deviation FROM=$&t_close0 TO=3.9u
meas tran dark_kick_low  MIN deviation FROM=$&t_close0 TO=3.9u
let dark_kick_mv = 1000 * max(abs(dark_kick_high), abs(dark_kick_low))
print dark_kick_mv
meas tran t_kick_end WHEN v(xdut.xcore.rst_g)=1.0 FALL=3
meas tran kick_high MAX deviation FROM=$&t_close1 TO=$&t_kick_end
meas tran kick_low  MIN deviation FROM=$&t_close1 TO=$&t_kick_end
let detector_kick_mv = 1000 * max(abs(kick_high), abs(kick_low))
print detector_kick_mv
meas tran vref_low MIN v(vref) FROM=$&t_close1 TO=$&t_kick_end
let vref_dip_mv = 1000 * (1.0 - vref_low)
print vref_dip_mv

* guard trips in the dark frame and in the full-scale frame with its reset
meas tran trip_dark MAX v(xdut.trip) FROM=0 TO=4u
meas tran trip_full MAX v(xdut.trip) FROM=4u TO=9.2u
let guard_trips = (trip_dark gt half) + (trip_full gt half)
print guard_trips

* the guard's arm against the reference switch's gate at the reset after the
* full-scale frame, with the gate at two thirds of vdda and the switch on
let gate_on = 2 * half * 2 / 3
meas tran t_gate_on WHEN v(xdut.xcore.rst_g)=$&gate_on RISE=2
meas tran t_arm_low WHEN v(xdut.arm)=$&half FALL=2
let arm_lag_ns = 1e9 * (t_arm_low - t_gate_on)
print arm_lag_ns

* headroom of the amplifier's PMOS source at the top of o
let source_vsd_wave = v(vdda) - v(xdut.xcore.xamp_p1)
meas tran source_vsd FIND source_vsd_wave AT=$&t_close1
meas tran source_vdsat FIND @n.xrep.nsg13_hv_pmos[vdss] AT=$&t_close1
meas tran o_top FIND v(xdut.o) AT=$&t_close1
let amp_source_margin_mv = 1000 * (source_vsd - source_vdsat)
print amp_source_margin_mv
.endc
