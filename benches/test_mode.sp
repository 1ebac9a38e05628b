test_mode: charge-injection test step against a dark frame
* ----------------------------------------------------------------------------
* test_mode.sp
* Test-mode step against a dark frame, one range
* ----------------------------------------------------------------------------

* No light. Frame 0 starts the channel and is not read, as valid stays low
* for the first frame after a reset. Frame 1 is a dark frame and frame 2 a
* test frame, in which the test plate falls from vref to vss and puts
* Ct*vref on det. The step at o is the change over the test frame's window
* less the dark frame's, against vref*Ct/Cf, where Ct is one MIM unit and Cf
* two units for each range step.
* The same step is read at out, where valid would end, against the stated
* output-path gain. The phases are the sequencer's, driven as logic pulses
* through the channel's own buffers and level shifters, because the logic in
* the loop doubled the run time. The channel bench runs the sequencer itself.

.param range_index = 0
.param vddd = 1.2
.param output_path_gain = 0.976

.include bench_env.inc
.include phase_drive.inc
.include ../cells/rssi_channel.spice

* range lines, and the test plate in frame 2
* The plate is pulled down from 1.75 us to 3.375 us of the frame, past the
* sample opening, so the charge that its switch releases at turn-off never
* reaches the reading.
Venb   en_b_s  0 {vddd * (range_index >= 1)}
Venc   en_c_s  0 {vddd * (range_index >= 2)}
Vend   en_d_s  0 {vddd * (range_index >= 3)}
Vtlo   tp_lo_s 0 PULSE(0 {vddd} 9.750u 2n 2n 1623n 12u)
Renb   en_b_s  en_b_l  50
Renc   en_c_s  en_c_l  50
Rend   en_d_s  en_d_l  50
Rtlo   tp_lo_s tp_lo_l 50

Ipd    det 0 0

* feedback units of the range, and the stated output-path gain, for the control block
Vunits cf_units 0 {2 * pow(2, range_index)}
Vgain  path_gain 0 {output_path_gain}

Xdut   vdda vddd 0 det vref ibias out over
+      az_l rst_l tp_hi_l tp_lo_l clamp_l clamp_z_l sample_l dsw_l short_l pre_l en_b_l en_c_l en_d_l sleep_l wake_l
+      rssi_channel

.nodeset v(xdut.xsh.h)=0.6 v(xdut.xsh.hs)=0.6 v(xdut.z)=0

.control
tran 2n 12.6u 0 10n
let half = v(vdda)[0] / 2
let logic_half = v(vddd)[0] / 2

* change of o over the dark and the test window
meas tran t_open_dark WHEN v(xdut.clamp)=$&half FALL=2
meas tran t_close_dark WHEN v(xdut.sample)=$&half FALL=2
meas tran t_open_test WHEN v(xdut.clamp)=$&half FALL=3
meas tran t_close_test WHEN v(xdut.sample)=$&half FALL=3
meas tran o_open_dark FIND v(xdut.o) AT=$&t_open_dark
meas tran o_close_dark FIND v(xdut.o) AT=$&t_close_dark
meas tran o_open_test FIND v(xdut.o) AT=$&t_open_test
meas tran o_close_test FIND v(xdut.o) AT=$&t_close_test
meas tran t_plate WHEN v(tp_lo_l)=$&logic_half RISE=1
meas tran vref_at_step FIND v(vref) AT=$&t_plate
let ideal = vref_at_step / v(cf_units)[0]
let step = (o_close_test - o_open_test) - (o_close_dark - o_open_dark)
let step_error_pct = 100 * (step / ideal - 1)
print step_error_pct

* det against vref through the test window, and after it through the
* plate's return at the reset edge
let deviation = v(det) - v(vref)
meas tran dip_high MAX deviation FROM=$&t_open_test TO=$&t_close_test
meas tran dip_low  MIN deviation FROM=$&t_open_test TO=$&t_close_test
let test_det_dip_mv = 1000 * max(abs(dip_high), abs(dip_low))
print test_det_dip_mv
meas tran return_high MAX deviation FROM=$&t_close_test TO=12.6u
meas tran return_low  MIN deviation FROM=$&t_close_test TO=12.6u
let test_return_mv = 1000 * max(abs(return_high), abs(return_low))
print test_return_mv

* guard trips in each frame, the test frame and its reset edges included
meas tran trip_frame0 MAX v(xdut.trip) FROM=0 TO=4u
meas tran trip_frame1 MAX v(xdut.trip) FROM=4u TO=8u
meas tran trip_frame2 MAX v(xdut.trip) FROM=8u TO=12.6u
let guard_trips = (trip_frame0 gt half) + (trip_frame1 gt half) + (trip_frame2 gt half)
print guard_trips

* the same step at out, each held value 2 ns before valid would fall
meas tran out_dark FIND v(out) AT=8.498u
meas tran out_test FIND v(out) AT=12.498u
let step_out_error_pct = 100 * ((out_test - out_dark) / (v(path_gain)[0] * ideal) - 1)
print step_out_error_pct
.endc
