channel: whole channel with its sequencer, 1 pF range
* ----------------------------------------------------------------------------
* channel.sp
* Whole channel with its sequencer, five frames
* ----------------------------------------------------------------------------

* Frames 0 and 1 at 3/4 of full scale, frame 2 at full scale, frame 3 dark
* and frame 4 at 20 nA. valid first rises after frame 1, the first window on
* the range that the pins ask for. Cf is the corner's own two MIM units and
* t the window between the sequencer's clamp and sample edges, which the
* sample line's delay keeps in place at out.

.param vddd = 1.2
.param three_quarters = 0.5625u
.param low_current = 20n
.param output_path_gain = 0.976

.include bench_env.inc
.include clock_drive.inc
.include sequencer_drive.inc
.include ../cells/rssi_channel.spice

Vr1    range1_s  0 0
Vr0    range0_s  0 0
Vten   test_en_s 0 0
Rr1    range1_s  range1  50
Rr0    range0_s  range0  50
Rten   test_en_s test_en 50

* currents change while det is held, after each frame's sample
Ipd    det 0 PWL(0 0 0.2u 0 0.21u {three_quarters}
+               10.51u {three_quarters} 10.52u 0.75u
+               14.51u 0.75u 14.52u 0
+               18.51u 0 18.52u {low_current})

Vunit  unit_pf 0 {1e12 * mim_unit}
Vgain  path_gain 0 {output_path_gain}

Xdut   vdda vddd 0 det vref ibias out over
+      az_l rst_l tp_hi_l tp_lo_l clamp_l clamp_z_l sample_l dsw_l short_l pre_l en_b_l en_c_l en_d_l sleep_l wake_l
+      rssi_channel

.nodeset v(xdut.z)=0

.control
tran 2n 23.15u 0 10n
set wr_singlescale
set wr_vecnames
wrdata frame.txt v(xdut.o) v(det) v(out) v(valid)
let half = v(vdda)[0] / 2
let logic_half = v(vddd)[0] / 2
meas tran unit_pf_corner FIND v(unit_pf) AT=1u
let cf = 2e-12 * unit_pf_corner
let gain_out = v(path_gain)[0]

* The first two falling edges of the sample and the first of the z clamp
* belong to the reset, ahead of frame 0. The x clamp starts closed for the
* operating point and opens at once under the reset, so its edges are
* counted from 10 ns.

* frame 0 after reset, valid still low, read where valid would end
meas tran t_open0  WHEN v(clamp_l)=$&logic_half FALL=1 TD=10n
meas tran t_close0 WHEN v(sample_l)=$&logic_half FALL=3
let t_zero0 = t_open0 + 5n
let t_read0 = t_close0 + 1.248u
meas tran out_zero0 FIND v(out) AT=$&t_zero0
meas tran out_read0 FIND v(out) AT=$&t_read0
let ideal0 = 0.5625e-6 * (t_close0 - t_open0) / cf
let frame0_out_error_pct = 100 * ((out_read0 - out_zero0) / (gain_out * ideal0) - 1)
print frame0_out_error_pct

* first reading under valid, frame 1
meas tran t_first_open  WHEN v(clamp_l)=$&logic_half FALL=2 TD=10n
meas tran t_first_close WHEN v(sample_l)=$&logic_half FALL=4
meas tran t_first_valid WHEN v(valid)=$&logic_half RISE=1
meas tran t_first_end   WHEN v(valid)=$&logic_half FALL=1
meas tran valid_before_first MAX v(valid) FROM=0 TO=$&t_first_close
let t_first_zero = t_first_open + 5n
let t_first_read = t_first_end - 2n
meas tran out_first_zero FIND v(out) AT=$&t_first_zero
meas tran out_first_read FIND v(out) AT=$&t_first_read
let ideal_first = 0.5625e-6 * (t_first_close - t_first_open) / cf
let first_frame_out_error_pct = 100 * ((out_first_read - out_first_zero) / (gain_out * ideal_first) - 1)
print first_frame_out_error_pct
let first_valid_after_sample_ns = 1e9 * (t_first_valid - t_first_close)
print first_valid_after_sample_ns

* charge gain over the window of frame 1
meas tran t_open  WHEN v(clamp_l)=$&logic_half FALL=2 TD=10n
meas tran t_close WHEN v(sample_l)=$&logic_half FALL=4
meas tran o_open  FIND v(xdut.o) AT=$&t_open
meas tran o_close FIND v(xdut.o) AT=$&t_close
let ideal = 0.5625e-6 * (t_close - t_open) / cf
let charge_gain_error_pct = 100 * ((o_close - o_open) / ideal - 1)
print charge_gain_error_pct

* held output of frame 1: settling, hold after valid falls, and the charge at out
meas tran t_valid WHEN v(valid)=$&logic_half RISE=1
meas tran t_valid_end WHEN v(valid)=$&logic_half FALL=1
let t_final = t_valid_end - 2n
let t_after = t_valid_end + 20n
meas tran out_valid FIND v(out) AT=$&t_valid
meas tran out_final FIND v(out) AT=$&t_final
meas tran out_end FIND v(out) AT=$&t_valid_end
meas tran out_after_high MAX v(out) FROM=$&t_valid_end TO=$&t_after
meas tran out_after_low MIN v(out) FROM=$&t_valid_end TO=$&t_after
let settle_mv = 1000 * abs(out_valid - out_final)
print settle_mv
let out_hold_mv = 1000 * max(abs(out_after_high - out_end), abs(out_after_low - out_end))
print out_hold_mv
let t_zero = t_open + 5n
meas tran out_zero FIND v(out) AT=$&t_zero
let chain_gain = (out_final - out_zero) / (o_close - o_open)
print chain_gain
let charge_gain_out_error_pct = 100 * ((out_final - out_zero) / (gain_out * ideal) - 1)
print charge_gain_out_error_pct

* frame 4 at 20 nA against the dark frame 3, both read at the end of valid
meas tran t_open4  WHEN v(clamp_l)=$&logic_half FALL=5 TD=10n
meas tran t_close4 WHEN v(sample_l)=$&logic_half FALL=7
meas tran t_dark_end WHEN v(valid)=$&logic_half FALL=3
meas tran t_low_end  WHEN v(valid)=$&logic_half FALL=4
let t_dark_read = t_dark_end - 2n
let t_low_read = t_low_end - 2n
meas tran out_dark FIND v(out) AT=$&t_dark_read
meas tran out_low FIND v(out) AT=$&t_low_read
let ideal_low = 20e-9 * (t_close4 - t_open4) / cf
let function_low_error_pct = 100 * ((out_low - out_dark) / (gain_out * ideal_low) - 1)
print function_low_error_pct

* o at the full-scale sample, lowest x and z over the full-scale frame and its reset
meas tran t_full_close WHEN v(xdut.sample)=$&half FALL=5
meas tran o_at_sample FIND v(xdut.o) AT=$&t_full_close
meas tran x_low MIN v(xdut.xsh.x) FROM=10.51u TO=14.75u
meas tran z_low MIN v(xdut.z) FROM=10.51u TO=14.75u
.endc
