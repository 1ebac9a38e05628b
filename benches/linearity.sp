linearity: INL at out from a dark frame and eight currents
* ----------------------------------------------------------------------------
* linearity.sp
* Integral nonlinearity at out, one range
* ----------------------------------------------------------------------------

* Frame 0 starts the channel and is not read, as valid stays low for the
* first frame after a reset. Frame 1 is dark and frames 2 to 9 carry 8, 1,
* 6, 3, 4, 7, 2 and 5 eighths of full scale. The order is not monotonic, so
* that what a frame leaves in the hold shows as INL. Each reading is out 2 ns before valid would fall,
* and the post script fits the line. The phases are the sequencer's, driven
* as logic pulses through the channel's own buffers and level shifters,
* because the logic in the loop nearly doubled the run time. The channel bench runs
* the sequencer itself.

.param range_index = 0
.param vddd = 1.2
.param full_scale = {0.75u * pow(2, range_index)}

.include bench_env.inc
.include phase_drive.inc
.include ../cells/rssi_channel.spice

* range lines and test plate
Venb   en_b_s  0 {vddd * (range_index >= 1)}
Venc   en_c_s  0 {vddd * (range_index >= 2)}
Vend   en_d_s  0 {vddd * (range_index >= 3)}
Vtlo   tp_lo_s 0 0
Renb   en_b_s  en_b_l  50
Renc   en_c_s  en_c_l  50
Rend   en_d_s  en_d_l  50
Rtlo   tp_lo_s tp_lo_l 50

* one current a frame, changed while det is held
Ipd    det 0 PWL(0 0
+               8.00u 0                      8.01u {full_scale * 8 / 8}
+               12.00u {full_scale * 8 / 8} 12.01u {full_scale * 1 / 8}
+               16.00u {full_scale * 1 / 8} 16.01u {full_scale * 6 / 8}
+               20.00u {full_scale * 6 / 8} 20.01u {full_scale * 3 / 8}
+               24.00u {full_scale * 3 / 8} 24.01u {full_scale * 4 / 8}
+               28.00u {full_scale * 4 / 8} 28.01u {full_scale * 7 / 8}
+               32.00u {full_scale * 7 / 8} 32.01u {full_scale * 2 / 8}
+               36.00u {full_scale * 2 / 8} 36.01u {full_scale * 5 / 8})

Xdut   vdda vddd 0 det vref ibias out over
+      az_l rst_l tp_hi_l tp_lo_l clamp_l clamp_z_l sample_l dsw_l short_l pre_l en_b_l en_c_l en_d_l sleep_l wake_l
+      rssi_channel

.nodeset v(xdut.xsh.h)=0.6 v(xdut.xsh.hs)=0.6 v(xdut.z)=0

.control
tran 5n 40.6u 0 10n
let half = v(vdda)[0] / 2

* held out of frames 1 to 9
meas tran held_0 FIND v(out) AT=8.498u
meas tran held_1 FIND v(out) AT=12.498u
meas tran held_2 FIND v(out) AT=16.498u
meas tran held_3 FIND v(out) AT=20.498u
meas tran held_4 FIND v(out) AT=24.498u
meas tran held_5 FIND v(out) AT=28.498u
meas tran held_6 FIND v(out) AT=32.498u
meas tran held_7 FIND v(out) AT=36.498u
meas tran held_8 FIND v(out) AT=40.498u

* full-scale frame: o at its sample and SF2's source at the top of out
meas tran t_full_sample WHEN v(xdut.sample)=$&half FALL=3
meas tran o_full_at_sample FIND v(xdut.o) AT=$&t_full_sample
let sf2_source_vsd = v(vdda)[0] - held_1
print sf2_source_vsd
.endc
