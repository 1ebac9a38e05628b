model_channel: dark, half-scale and full-scale frames on the 1 pF range
* ----------------------------------------------------------------------------
* model_channel.sp
* Channel frames for the model's fit and its comparison
* ----------------------------------------------------------------------------

* Frame 0 starts the channel and is not read, as valid stays low for the
* first frame after a reset. Frame 1 is dark and frame 2 at half of full
* scale, which give the model its dark level and output-path gain. Frame 3
* at full scale is the one that the model is compared on. Each reading is
* out 2 ns before valid would fall. The phases are the sequencer's, driven as
* logic pulses through the channel's own buffers and level shifters.

.param vddd = 1.2
.param full_scale = 0.75u

.include bench_env.inc
.include phase_drive.inc
.include ../cells/rssi_channel.spice

* range 0, no test frame
Venb   en_b_s  0 0
Venc   en_c_s  0 0
Vend   en_d_s  0 0
Vtlo   tp_lo_s 0 0
Renb   en_b_s  en_b_l  50
Renc   en_c_s  en_c_l  50
Rend   en_d_s  en_d_l  50
Rtlo   tp_lo_s tp_lo_l 50

* one current a frame, changed while det is held
Ipd    det 0 PWL(0 0
+               8.00u 0                  8.01u {full_scale / 2}
+               12.00u {full_scale / 2}  12.01u {full_scale})

Xdut   vdda vddd 0 det vref ibias out over
+      az_l rst_l tp_hi_l tp_lo_l clamp_l clamp_z_l sample_l dsw_l short_l pre_l en_b_l en_c_l en_d_l sleep_l wake_l
+      rssi_channel

.nodeset v(xdut.xsh.h)=0.6 v(xdut.xsh.hs)=0.6 v(xdut.z)=0
.save v(out) v(vddd) v(clamp_l) v(sample_l)

.control
tran 5n 16.6u 0 10n
let logic_half = v(vddd)[0] / 2

* windows of frames 1 to 3, at the clamp and sample phases' edges
meas tran t_open_dark WHEN v(clamp_l)=$&logic_half FALL=2
meas tran t_close_dark WHEN v(sample_l)=$&logic_half FALL=2
meas tran t_open_full WHEN v(clamp_l)=$&logic_half FALL=4
meas tran t_close_full WHEN v(sample_l)=$&logic_half FALL=4
let window_dark_ns = 1e9 * (t_close_dark - t_open_dark)
let window_full_ns = 1e9 * (t_close_full - t_open_full)
print window_dark_ns window_full_ns

* held out of frames 1 to 3
meas tran out_dark FIND v(out) AT=8.498u
meas tran out_half FIND v(out) AT=12.498u
meas tran out_full FIND v(out) AT=16.498u
.endc
