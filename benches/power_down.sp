power_down: power-down in a window, supply current asleep, and wake-up
* ----------------------------------------------------------------------------
* power_down.sp
* Whole channel asleep and woken, range 0
* ----------------------------------------------------------------------------

* Light of 3/4 of full scale throughout, except 6 uA while asleep. Frame 1
* gives the settled reading. pd is asserted in the middle of frame 2's
* window, 30 ns before a rising edge, the bias is off from the sixth rising
* edge, and pd falls a few microseconds later. The first reading under valid
* after the wake-up is compared with frame 1's, both 2 ns before valid falls.
* The sequencer runs as RTL in d_cosim, so its own logic current is not in
* the supply figure, which holds the sg13g2 buffers and the level shifters
* on vddd and everything else on vdda.

.param vddd = 1.2
.param three_quarters = 0.5625u
.param pd_on = 12.98u
.param pd_off = 17.32u
.param light_up = 14.75u
.param light_down = 16.75u

.csparam pd_rise = {pd_on}
.csparam pd_fall = {pd_off}

.include sequencer_drive.inc
.include ../cells/rssi_channel.spice

* ----------------------------------------------------------------------------
* Supplies, reference, photodiode and ADC load
* ----------------------------------------------------------------------------

Vdda   vdda   0 {vdd}
Vddd   vddd   0 {vddd}

Vref   vref_s 0 1.0
Rref   vref_s vref 100
Cref   vref   0 100p

Cpd    det 0 1p
Rpd    det 0 10g
Ipd    det 0 PWL(0 0 0.2u 0 0.21u {three_quarters}
+               {light_up} {three_quarters} {light_up + 10n} 6u
+               {light_down} 6u {light_down + 10n} {three_quarters})

Cadc   out 0 2p

* ----------------------------------------------------------------------------
* Bias source
* ----------------------------------------------------------------------------

* The receiver's own PMOS mirror from vdda. Its output falls to nothing when
* the blocked input lets the pin rise to vdda, where an ideal source with
* 50 MOhm would drive the pin to some 250 V. The mirror's reference branch
* stays on in power-down and is fed from its own supply, so the figure holds
* what the mirror delivers to the pin and not what it spends on itself.
* No capacitance is added on the pin, because a charged pin empties into the
* reference diode at the wake-up and speeds it.
Vbsup  bias_supply 0 {vdd}
Iref   bias_ref    0 5u
XMbr   bias_ref bias_ref bias_supply bias_supply sg13_hv_pmos w=4u l=8u
XMbo   ibias    bias_ref vdda        vdda        sg13_hv_pmos w=4u l=8u

* ----------------------------------------------------------------------------
* Logic pins
* ----------------------------------------------------------------------------

* 4 MHz, first rise at 10 ns, rst_n released at 0.1 us, pd asynchronous
Vclk   clk_s     0 PULSE(0 {vddd} 10n 2n 2n 123n 250n)
Vrstn  rst_n_s   0 PWL(0 0 100n 0 102n {vddd})
Vpdpin pd_s      0 PWL(0 0 {pd_on} 0 {pd_on + 2n} {vddd} {pd_off} {vddd} {pd_off + 2n} 0)
Vr1    range1_s  0 0
Vr0    range0_s  0 0
Vten   test_en_s 0 0
Rclk   clk_s     clk     50
Rrstn  rst_n_s   rst_n   50
Rpdpin pd_s      pd      50
Rr1    range1_s  range1  50
Rr0    range0_s  range0  50
Rten   test_en_s test_en 50

Xdut   vdda vddd 0 det vref ibias out over
+      az_l rst_l tp_hi_l tp_lo_l clamp_l clamp_z_l sample_l dsw_l short_l pre_l en_b_l en_c_l en_d_l sleep_l wake_l
+      rssi_channel

.nodeset v(xdut.xsh.h)=0.6 v(xdut.xsh.hs)=0.6 v(xdut.z)=0
.save v(det) v(vref) v(out) v(valid) v(vdda) v(vddd) v(ibias) v(xdut.rst) v(xdut.sleep)
.save v(dsw_l) i(vdda) i(vddd) i(vbsup)

.control
tran 2n 28.3u 0 10n
let logic_half = v(vddd)[0] / 2
let half = v(vdda)[0] / 2
let deviation = v(det) - v(vref)

* settled reading, frame 1
meas tran t_settled_end WHEN v(valid)=$&logic_half FALL=1
let t_settled_read = t_settled_end - 2n
meas tran out_settled FIND v(out) AT=$&t_settled_read

* bias current delivered while awake
meas tran bias_supply_awake AVG i(vbsup) FROM=8u TO=9u
let bias_source_ua = -1e6 * bias_supply_awake
print bias_source_ua

* det over the microsecond after pd, and over the rest of the hold up to
* frame 0's dsw. From there det is in a frame's hand-over from the reference
* switch to the loop, which every frame repeats (2.19 to 2.21 mV at 3/4 of
* full scale at the fast corner, frames 0 to 5 alike) and which
* detector_reset_kick and detector_kick_dark judge.
let t_entry_end = pd_rise + 1u
meas tran det_at_pd FIND deviation AT=$&pd_rise
let pd_det_window_mv = 1000 * abs(det_at_pd)
print pd_det_window_mv
meas tran entry_high MAX deviation FROM=$&pd_rise TO=$&t_entry_end
meas tran entry_low  MIN deviation FROM=$&pd_rise TO=$&t_entry_end
let pd_det_entry_mv = 1000 * max(abs(entry_high), abs(entry_low))
meas tran t_hold_end WHEN v(dsw_l)=$&logic_half RISE=1 FROM=$&pd_fall
meas tran hold_high MAX deviation FROM=$&t_entry_end TO=$&t_hold_end
meas tran hold_low  MIN deviation FROM=$&t_entry_end TO=$&t_hold_end
let pd_det_hold_mv = 1000 * max(abs(hold_high), abs(hold_low))
let pd_det_mv = max(pd_det_entry_mv, pd_det_hold_mv)
print pd_det_entry_mv pd_det_hold_mv pd_det_mv
let t_rst_on = pd_rise + 10n
let t_rst_off = t_hold_end - 100n
meas tran hold_rst_min_v MIN v(xdut.rst) FROM=$&t_rst_on TO=$&t_rst_off

* supply current asleep, from 1.5 us after the bias went off
meas tran t_sleep WHEN v(xdut.sleep)=$&half RISE=1
let t_current_start = t_sleep + 1.5u
meas tran analog_sleep AVG i(vdda) FROM=$&t_current_start TO=$&pd_fall
meas tran logic_sleep  AVG i(vddd) FROM=$&t_current_start TO=$&pd_fall
let pd_analog_na = -1e9 * analog_sleep
let pd_logic_na = -1e9 * logic_sleep
let pd_current_na = pd_analog_na + pd_logic_na
print pd_analog_na pd_logic_na pd_current_na

* first reading under valid after the wake-up
meas tran t_wake_valid WHEN v(valid)=$&logic_half RISE=1 FROM=$&pd_fall
meas tran t_wake_end   WHEN v(valid)=$&logic_half FALL=1 FROM=$&pd_fall
let t_wake_read = t_wake_end - 2n
meas tran out_woken FIND v(out) AT=$&t_wake_read
let wake_error_mv = 1000 * abs(out_woken - out_settled)
let wake_frames = (t_wake_valid - pd_fall) / 4u
print wake_error_mv wake_frames
.endc
