window: position of the integration window from ramped currents
* ----------------------------------------------------------------------------
* window.sp
* Integration window position from ramped currents, range 1
* ----------------------------------------------------------------------------

* Frame 0 starts the channel and is not read. Frame 1 carries a constant
* 0.75 uA, frame 2 a current that rises from 0.05 to 1.45 uA across the
* nominal window and frame 3 one that falls back. Outside its window each
* ramp stays flat, and every change falls while det is held. The nominal
* window runs from 1.25 to 3.25 us of the frame, from the end of the clamp
* phase to the end of the sample phase as the sequencer drives them, so all
* three frames carry the same charge over it.
*
* Each reading is out 2 ns before valid would fall less out 2 ns before the
* window opens. A ramp's reading against the constant frame's is then the
* mean current over the effective window against the mean over the nominal
* one, with the charge gain and every pedestal divided out, so only the
* window's place is judged. The error of a ramp is its effective window's
* centre shift times 0.7 uA/us over 0.75 uA, about 0.93 % for each 10 ns,
* negative on the rising ramp for an early window. window_slope_pct is the
* ramp error of larger magnitude, sign kept, and window_shift_ns the centre
* shift from both ramps.

.param vddd = 1.2
.param low = 0.05u
.param mid = 0.75u
.param high = 1.45u

.include bench_env.inc
.include phase_drive.inc
.include ../cells/rssi_channel.spice

* range 1 and no test plate
Venb   en_b_s  0 {vddd}
Venc   en_c_s  0 0
Vend   en_d_s  0 0
Vtlo   tp_lo_s 0 0
Renb   en_b_s  en_b_l  50
Renc   en_c_s  en_c_l  50
Rend   en_d_s  en_d_l  50
Rtlo   tp_lo_s tp_lo_l 50

* constant, rising and falling frames
Ipd    det 0 PWL(0 {mid}
+               8.00u {mid}   8.01u {low}
+               9.25u {low}  11.25u {high}
+              13.25u {high} 15.25u {low})

Xdut   vdda vddd 0 det vref ibias out over
+      az_l rst_l tp_hi_l tp_lo_l clamp_l clamp_z_l sample_l dsw_l short_l pre_l en_b_l en_c_l en_d_l sleep_l wake_l
+      rssi_channel

.nodeset v(xdut.xsh.h)=0.6 v(xdut.xsh.hs)=0.6 v(xdut.z)=0
.save v(out)

.control
tran 2n 16.6u 0 10n

* out before each window and where valid would end
meas tran zero_constant FIND v(out) AT=5.248u
meas tran held_constant FIND v(out) AT=8.498u
meas tran zero_rise     FIND v(out) AT=9.248u
meas tran held_rise     FIND v(out) AT=12.498u
meas tran zero_fall     FIND v(out) AT=13.248u
meas tran held_fall     FIND v(out) AT=16.498u
let reading_constant = held_constant - zero_constant
let reading_rise = held_rise - zero_rise
let reading_fall = held_fall - zero_fall

let slope_rise_pct = 100 * (reading_rise / reading_constant - 1)
let slope_fall_pct = 100 * (reading_fall / reading_constant - 1)
let rise_wins = abs(slope_rise_pct) >= abs(slope_fall_pct)
let window_slope_pct = rise_wins * slope_rise_pct + (1 - rise_wins) * slope_fall_pct
let window_shift_ns = 1000 * (0.75 / 1.4) * 2 * (slope_rise_pct - slope_fall_pct) / 200
print slope_rise_pct slope_fall_pct window_slope_pct window_shift_ns
.endc
