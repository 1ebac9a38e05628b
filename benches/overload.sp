overload: guarded frames up to 10 times full scale, flag and recovery
* ----------------------------------------------------------------------------
* overload.sp
* Overload guard, flag and recovery, one range
* ----------------------------------------------------------------------------

* Frame 0 starts the channel and takes the range. Frame 1 carries half of
* full scale, frame 2 full scale, frames 3, 4 and 5 two, four and ten times
* full scale, and frame 6 half of full scale again. Each current changes at
* the start of its frame, while rst holds det and dsw is open. valid first
* rises after frame 1, so the k-th valid holds the reading of frame k.

.param range_index = 3
.param vddd = 1.2
.param full_scale = {0.75u * pow(2, range_index)}
.param frame = 4u
.param first_frame = 2.51u

.csparam frame_start = {first_frame}

.include bench_env.inc
.include clock_drive.inc
.include sequencer_drive.inc
.include ../cells/rssi_channel.spice

* range pins, no test frames
Vr1    range1_s  0 {vddd * (range_index >= 2)}
Vr0    range0_s  0 {vddd * (range_index == 1 || range_index == 3)}
Vten   test_en_s 0 0
Rr1    range1_s  range1  50
Rr0    range0_s  range0  50
Rten   test_en_s test_en 50

* one current a frame
Ipd    det 0 PWL(0 0
+               {first_frame + 1 * frame} 0
+               {first_frame + 1 * frame + 10n} {full_scale / 2}
+               {first_frame + 2 * frame} {full_scale / 2}
+               {first_frame + 2 * frame + 10n} {full_scale}
+               {first_frame + 3 * frame} {full_scale}
+               {first_frame + 3 * frame + 10n} {2 * full_scale}
+               {first_frame + 4 * frame} {2 * full_scale}
+               {first_frame + 4 * frame + 10n} {4 * full_scale}
+               {first_frame + 5 * frame} {4 * full_scale}
+               {first_frame + 5 * frame + 10n} {10 * full_scale}
+               {first_frame + 6 * frame} {10 * full_scale}
+               {first_frame + 6 * frame + 10n} {full_scale / 2})

Xdut   vdda vddd 0 det vref ibias out over
+      az_l rst_l tp_hi_l tp_lo_l clamp_l clamp_z_l sample_l dsw_l short_l pre_l en_b_l en_c_l en_d_l sleep_l wake_l
+      rssi_channel

.nodeset v(xdut.xsh.h)=0.6 v(xdut.xsh.hs)=0.6 v(xdut.z)=0
.save v(det) v(vref) v(out) v(valid) v(overrange) v(vdda) v(vddd)

.control
tran 2n 31.05u 0 10n
let logic_half = v(vddd)[0] / 2
let below = v(vref) - v(det)

* held out of frames 1 to 6, each at the end of its valid
meas tran out_half_before FIND v(out) WHEN v(valid)=$&logic_half FALL=1
meas tran out_full FIND v(out) WHEN v(valid)=$&logic_half FALL=2
meas tran out_2x FIND v(out) WHEN v(valid)=$&logic_half FALL=3
meas tran out_4x FIND v(out) WHEN v(valid)=$&logic_half FALL=4
meas tran out_10x FIND v(out) WHEN v(valid)=$&logic_half FALL=5
meas tran out_half_after FIND v(out) WHEN v(valid)=$&logic_half FALL=6

* overrange 20 ns after each valid rises, then the flags against the frames
meas tran t_valid1 WHEN v(valid)=$&logic_half RISE=1
meas tran t_valid2 WHEN v(valid)=$&logic_half RISE=2
meas tran t_valid3 WHEN v(valid)=$&logic_half RISE=3
meas tran t_valid4 WHEN v(valid)=$&logic_half RISE=4
meas tran t_valid5 WHEN v(valid)=$&logic_half RISE=5
meas tran t_valid6 WHEN v(valid)=$&logic_half RISE=6
let t_flag1 = t_valid1 + 20n
let t_flag2 = t_valid2 + 20n
let t_flag3 = t_valid3 + 20n
let t_flag4 = t_valid4 + 20n
let t_flag5 = t_valid5 + 20n
let t_flag6 = t_valid6 + 20n
meas tran flag1 FIND v(overrange) AT=$&t_flag1
meas tran flag2 FIND v(overrange) AT=$&t_flag2
meas tran flag3 FIND v(overrange) AT=$&t_flag3
meas tran flag4 FIND v(overrange) AT=$&t_flag4
meas tran flag5 FIND v(overrange) AT=$&t_flag5
meas tran flag6 FIND v(overrange) AT=$&t_flag6
let raised_in_range = (flag1 gt logic_half) + (flag2 gt logic_half) + (flag6 gt logic_half)
let missed_overload = (flag3 lt logic_half) + (flag4 lt logic_half) + (flag5 lt logic_half)
let overload_flag_errors = raised_in_range + missed_overload
print overload_flag_errors

* lowest det and det below vref, each frame with the reset at its end
let t_frame1 = frame_start + 4u
let t_frame2 = t_frame1 + 4u
let t_frame3 = t_frame2 + 4u
let t_frame4 = t_frame3 + 4u
let t_frame5 = t_frame4 + 4u
let t_frame6 = t_frame5 + 4u
meas tran det_low_half_before MIN v(det) FROM=$&t_frame1 TO=$&t_frame2
meas tran det_low_full MIN v(det) FROM=$&t_frame2 TO=$&t_frame3
meas tran det_low_2x MIN v(det) FROM=$&t_frame3 TO=$&t_frame4
meas tran det_low_4x MIN v(det) FROM=$&t_frame4 TO=$&t_frame5
meas tran det_low_10x MIN v(det) FROM=$&t_frame5 TO=$&t_frame6
meas tran det_low_half_after MIN v(det) FROM=$&t_frame6 TO=31.05u
meas tran below_half_before MAX below FROM=$&t_frame1 TO=$&t_frame2
meas tran below_full MAX below FROM=$&t_frame2 TO=$&t_frame3
meas tran below_2x MAX below FROM=$&t_frame3 TO=$&t_frame4
meas tran below_4x MAX below FROM=$&t_frame4 TO=$&t_frame5
let overload_det_mv = 1000 * max(max(below_half_before, below_full), max(below_2x, below_4x))
let overload_det_far_v = det_low_10x
print overload_det_mv overload_det_far_v

* held change of each overloaded frame against full scale, and recovery
let held_2x_mv = 1000 * (out_2x - out_full)
let held_4x_mv = 1000 * (out_4x - out_full)
let held_10x_mv = 1000 * (out_10x - out_full)
let overload_held_mv = min(held_2x_mv, min(held_4x_mv, held_10x_mv))
let overload_recovery_mv = 1000 * abs(out_half_after - out_half_before)
print overload_held_mv overload_recovery_mv
.endc
