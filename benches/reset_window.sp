reset_window: reset asserted inside a window and inside a test frame
* ----------------------------------------------------------------------------
* reset_window.sp
* Detector node at a reset inside a window, range 0
* ----------------------------------------------------------------------------

* rst_n falls in the middle of frame 0's window at half of full scale, and
* again in the test frame that follows the restart, 0.7 us after the test
* plate has fallen. Each pulse is 150 ns long and falls 30 ns before a rising
* clock edge, so the whole entry (rst, then az with short and the plate's
* return two rising edges after the release, then pre) lies within the
* microsecond over which det is judged against vref. The light is switched
* off while det is held after the first reset, so the test frame is dark.
* The test frame's figure is split where the sequencer raises tp_hi: before
* it lies the hand-over of det from the loop to rst, after it the plate's
* return from vss to vref. Both plate phases are read at the sequencer's
* logic level, because the drivers hold tp_lo at a bias level and let tp_hi
* rise slowly.

.param vddd = 1.2
.param half_scale = 0.375u
.param first_reset = 4.73u
.param second_reset = 13.73u
.param pulse = 150n

.csparam window_reset = {first_reset}
.csparam test_reset = {second_reset}

.include bench_env.inc
.include sequencer_drive.inc
.include ../cells/rssi_channel.spice

* 4 MHz, first rise at 10 ns, rst_n released at 0.1 us, pulsed twice
Vclk   clk_s     0 PULSE(0 {vddd} 10n 2n 2n 123n 250n)
Vrstn  rst_n_s   0 PWL(0 0 100n 0 102n {vddd}
+                      {first_reset} {vddd} {first_reset + 2n} 0
+                      {first_reset + pulse} 0 {first_reset + pulse + 2n} {vddd}
+                      {second_reset} {vddd} {second_reset + 2n} 0
+                      {second_reset + pulse} 0 {second_reset + pulse + 2n} {vddd})
Vpdpin pd_s      0 0
Rclk   clk_s     clk     50
Rrstn  rst_n_s   rst_n   50
Rpdpin pd_s      pd      50

* range 0, test frames asked from the start
Vr1    range1_s  0 0
Vr0    range0_s  0 0
Vten   test_en_s 0 {vddd}
Rr1    range1_s  range1  50
Rr0    range0_s  range0  50
Rten   test_en_s test_en 50

Ipd    det 0 PWL(0 0 0.2u 0 0.21u {half_scale} 5.25u {half_scale} 5.26u 0)

Xdut   vdda vddd 0 det vref ibias out over
+      az_l rst_l tp_hi_l tp_lo_l clamp_l clamp_z_l sample_l dsw_l short_l pre_l en_b_l en_c_l en_d_l sleep_l wake_l
+      rssi_channel

.nodeset v(xdut.xsh.h)=0.6 v(xdut.xsh.hs)=0.6 v(xdut.z)=0
.save v(det) v(vref) v(vdda) v(vddd) v(tp_hi_l) v(tp_lo_l)

.control
tran 2n 14.75u 0 10n
let logic_half = v(vddd)[0] / 2
let deviation = v(det) - v(vref)

* half-scale window
let window_end = window_reset + 1u
meas tran window_high MAX deviation FROM=$&window_reset TO=$&window_end
meas tran window_low  MIN deviation FROM=$&window_reset TO=$&window_end
let window_det_mv = 1000 * max(abs(window_high), abs(window_low))
print window_det_mv

* test frame, split at the plate's return to vref
let test_end = test_reset + 1u
meas tran t_plate_low WHEN v(tp_lo_l)=$&logic_half RISE=1
meas tran t_plate_return WHEN v(tp_hi_l)=$&logic_half RISE=1 FROM=$&test_reset
meas tran handover_high MAX deviation FROM=$&test_reset TO=$&t_plate_return
meas tran handover_low  MIN deviation FROM=$&test_reset TO=$&t_plate_return
meas tran plate_high MAX deviation FROM=$&t_plate_return TO=$&test_end
meas tran plate_low  MIN deviation FROM=$&t_plate_return TO=$&test_end
let test_handover_mv = 1000 * max(abs(handover_high), abs(handover_low))
let test_plate_mv = 1000 * max(abs(plate_high), abs(plate_low))
let test_det_mv = max(test_handover_mv, test_plate_mv)
let plate_low_ns = 1e9 * (test_reset - t_plate_low)
let plate_return_ns = 1e9 * (t_plate_return - test_reset)
print test_handover_mv test_plate_mv test_det_mv plate_low_ns plate_return_ns

let reset_det_mv = max(window_det_mv, test_det_mv)
print reset_det_mv
.endc
