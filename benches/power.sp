power: supply power over two frames
* ----------------------------------------------------------------------------
* power.sp
* Supply power of the whole channel over two frames
* ----------------------------------------------------------------------------

* The bias current is drawn from vdda through the bench source, so the vdda
* current holds it. Frames 1 and 2 are averaged, at 3/4 of full scale.

.param vddd = 1.2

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

* the photocurrent starts after the operating point, while det is held
Ipd    det 0 PWL(0 0 0.2u 0 0.21u 0.5625u)

Xdut   vdda vddd 0 det vref ibias out over
+      az_l rst_l tp_hi_l tp_lo_l clamp_l clamp_z_l sample_l dsw_l short_l pre_l en_b_l en_c_l en_d_l sleep_l wake_l
+      rssi_channel

.nodeset v(xdut.xsh.h)=0.6 v(xdut.xsh.hs)=0.6 v(xdut.z)=0

.control
tran 2n 14.55u 0 10n
meas tran analog_current AVG i(vdda) FROM=6.51u TO=14.51u
meas tran logic_current AVG i(vddd) FROM=6.51u TO=14.51u
let supply_mw = -1000 * (v(vdda)[0] * analog_current + v(vddd)[0] * logic_current)
print supply_mw
.endc
