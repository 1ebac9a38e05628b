gain_ratio: range gain ratios, one frame per range
* ----------------------------------------------------------------------------
* gain_ratio.sp
* Range gain ratios against the 1 pF range
* ----------------------------------------------------------------------------

.param vddd = 1.2
.param three_quarters = 0.5625u

.include bench_env.inc
.include phase_drive.inc
.include ../cells/rssi_channel.spice

* one frame on each range, switched when the short ends
Venb  en_b_s  0 PWL(0 0 3.625u 0 3.627u {vddd})
Venc  en_c_s  0 PWL(0 0 7.625u 0 7.627u {vddd})
Vend  en_d_s  0 PWL(0 0 11.625u 0 11.627u {vddd})
Vtlo  tp_lo_s 0 0
Renb  en_b_s  en_b_l  50
Renc  en_c_s  en_c_l  50
Rend  en_d_s  en_d_l  50
Rtlo  tp_lo_s tp_lo_l 50

* 3/4 of full scale on each range
Ipd   det 0 PWL(0 {three_quarters}
+               4.0u {three_quarters}      4.01u {2 * three_quarters}
+               8.0u {2 * three_quarters}  8.01u {4 * three_quarters}
+               12.0u {4 * three_quarters} 12.01u {8 * three_quarters})

Xdut  vdda vddd 0 det vref ibias out over
+     az_l rst_l tp_hi_l tp_lo_l clamp_l clamp_z_l sample_l dsw_l short_l pre_l en_b_l en_c_l en_d_l sleep_l wake_l
+     rssi_channel

* h and z float while the sample gate and the z clamp are open
.nodeset v(xdut.xsh.h)=0.6 v(xdut.xsh.hs)=0.6 v(xdut.z)=0

.control
tran 5n 15.4u 0 10n

* change of o over each window, per second
let half = v(vdda)[0] / 2
meas tran t_open0  WHEN v(xdut.clamp)=$&half FALL=1
meas tran t_close0 WHEN v(xdut.sample)=$&half FALL=1
meas tran o_open0  FIND v(xdut.o) AT=$&t_open0
meas tran o_close0 FIND v(xdut.o) AT=$&t_close0
let step0 = (o_close0 - o_open0) / (t_close0 - t_open0)
meas tran t_open1  WHEN v(xdut.clamp)=$&half FALL=2
meas tran t_close1 WHEN v(xdut.sample)=$&half FALL=2
meas tran o_open1  FIND v(xdut.o) AT=$&t_open1
meas tran o_close1 FIND v(xdut.o) AT=$&t_close1
let step1 = (o_close1 - o_open1) / (t_close1 - t_open1)
meas tran t_open2  WHEN v(xdut.clamp)=$&half FALL=3
meas tran t_close2 WHEN v(xdut.sample)=$&half FALL=3
meas tran o_open2  FIND v(xdut.o) AT=$&t_open2
meas tran o_close2 FIND v(xdut.o) AT=$&t_close2
let step2 = (o_close2 - o_open2) / (t_close2 - t_open2)
meas tran t_open3  WHEN v(xdut.clamp)=$&half FALL=4
meas tran t_close3 WHEN v(xdut.sample)=$&half FALL=4
meas tran o_open3  FIND v(xdut.o) AT=$&t_open3
meas tran o_close3 FIND v(xdut.o) AT=$&t_close3
let step3 = (o_close3 - o_open3) / (t_close3 - t_open3)

let error_2to1_pct = 100 * (step1 / step0 - 1)
let error_4to1_pct = 100 * (step2 / step0 - 1)
let error_8to1_pct = 100 * (step3 / step0 - 1)
print error_2to1_pct
print error_4to1_pct
print error_8to1_pct
.endc
