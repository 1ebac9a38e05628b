overrange: held output at 4 and 8 times full scale on range 3, and recovery
* ----------------------------------------------------------------------------
* overrange.sp
* Overload fold-back and recovery, range 3
* ----------------------------------------------------------------------------

* Frame 0 starts the channel and takes range 3. Frame 1 is dark, frame 2 at
* full scale, and frames 4 and 6 carry 4 and 8 times full scale. Frames 3, 5
* and 7 carry half of full scale, so frames 5 and 7 show the recovery against
* frame 3. Each current changes at the start of its frame, while rst holds
* det and dsw is open. valid first rises after frame 1, and the sample's
* first falling edge is the reset state's own, ahead of frame 0.

.param vddd = 1.2
.param full_scale = 6u
.param frame = 4u
.param first_frame = 0.76u

.include bench_env.inc
.include clock_drive.inc
.include sequencer_drive.inc
.include ../cells/rssi_channel.spice

* range 3, no test frames
Vr1    range1_s  0 {vddd}
Vr0    range0_s  0 {vddd}
Vten   test_en_s 0 0
Rr1    range1_s  range1  50
Rr0    range0_s  range0  50
Rten   test_en_s test_en 50

* one current a frame
Ipd    det 0 PWL(0 0
+               {first_frame + 2 * frame} 0
+               {first_frame + 2 * frame + 10n} {full_scale}
+               {first_frame + 3 * frame} {full_scale}
+               {first_frame + 3 * frame + 10n} {full_scale / 2}
+               {first_frame + 4 * frame} {full_scale / 2}
+               {first_frame + 4 * frame + 10n} {4 * full_scale}
+               {first_frame + 5 * frame} {4 * full_scale}
+               {first_frame + 5 * frame + 10n} {full_scale / 2}
+               {first_frame + 6 * frame} {full_scale / 2}
+               {first_frame + 6 * frame + 10n} {8 * full_scale}
+               {first_frame + 7 * frame} {8 * full_scale}
+               {first_frame + 7 * frame + 10n} {full_scale / 2})

Xdut   vdda vddd 0 det vref ibias out
+      az_l rst_l tp_hi_l tp_lo_l clamp_l clamp_z_l sample_l dsw_l short_l pre_l en_b_l en_c_l en_d_l
+      rssi_channel

.nodeset v(xdut.xsh.h)=0.6 v(xdut.xsh.hs)=0.6 v(xdut.z)=0

.control
tran 2n 33.6u
let logic_half = v(vddd)[0] / 2
let half = v(vdda)[0] / 2

* held out of frames 1 to 7, each at the end of its valid
* Each reading is taken at the edge itself, without a meas of its time, to
* keep the record within the 30 figures that signoff sim lists on a line.
* Nothing in the channel switches on that edge.
meas tran out_dark FIND v(out) WHEN v(valid)=$&logic_half FALL=1
meas tran out_full FIND v(out) WHEN v(valid)=$&logic_half FALL=2
meas tran out_half_before FIND v(out) WHEN v(valid)=$&logic_half FALL=3
meas tran out_4x FIND v(out) WHEN v(valid)=$&logic_half FALL=4
meas tran out_half_after_4x FIND v(out) WHEN v(valid)=$&logic_half FALL=5
meas tran out_8x FIND v(out) WHEN v(valid)=$&logic_half FALL=6
meas tran out_half_after_8x FIND v(out) WHEN v(valid)=$&logic_half FALL=7

* in-range readings: the straight line through dark and full scale
let out_4x_linear = out_dark + 4 * (out_full - out_dark)
let out_8x_linear = out_dark + 8 * (out_full - out_dark)
let out_half_linear = out_dark + (out_full - out_dark) / 2
print out_4x_linear out_8x_linear out_half_linear

* recovery against the half-scale frame before the first overload
let recovery_4x_mv = 1000 * (out_half_after_4x - out_half_before)
let recovery_8x_mv = 1000 * (out_half_after_8x - out_half_before)
print recovery_4x_mv recovery_8x_mv

* overload frames
* Each span runs from the sample opening of the frame before, ahead of the
* current step, to the window start of the frame after, so that it holds
* the whole reset that follows the overload.
meas tran t_sample_3 WHEN v(xdut.sample)=$&half FALL=5
meas tran t_sample_5 WHEN v(xdut.sample)=$&half FALL=7
meas tran t_window_5 WHEN v(xdut.clamp)=$&half FALL=6
meas tran t_window_7 WHEN v(xdut.clamp)=$&half FALL=8

* o at the sample and at its highest
meas tran o_at_sample_4x FIND v(xdut.o) WHEN v(xdut.sample)=$&half FALL=6
meas tran o_at_sample_8x FIND v(xdut.o) WHEN v(xdut.sample)=$&half FALL=8
meas tran o_peak_4x MAX v(xdut.o) FROM=$&t_sample_3 TO=$&t_window_5
meas tran o_peak_8x MAX v(xdut.o) FROM=$&t_sample_5 TO=$&t_window_7

* lowest det, fb and vref
meas tran det_low_4x MIN v(det) FROM=$&t_sample_3 TO=$&t_window_5
meas tran det_low_8x MIN v(det) FROM=$&t_sample_5 TO=$&t_window_7
meas tran fb_low_4x MIN v(xdut.xcore.fb) FROM=$&t_sample_3 TO=$&t_window_5
meas tran fb_low_8x MIN v(xdut.xcore.fb) FROM=$&t_sample_5 TO=$&t_window_7
meas tran vref_low_4x MIN v(vref) FROM=$&t_sample_3 TO=$&t_window_5
meas tran vref_low_8x MIN v(vref) FROM=$&t_sample_5 TO=$&t_window_7
.endc
