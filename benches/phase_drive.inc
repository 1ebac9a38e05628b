* ----------------------------------------------------------------------------
* phase_drive.inc
* Free-running frame phases for core benches
* ----------------------------------------------------------------------------

* The same frame as the sequencer's, from t = 0 in reset, as logic-level
* pulses with 2 ns edges through 50 Ohm. Range and test lines are the
* including bench's own.

Vaz    az_s      0 PULSE({vddd} 0 0.875u 2n 2n 2623n 4u)
Vrst   rst_s     0 PULSE({vddd} 0 1.000u 2n 2n 2373n 4u)
Vthi   tp_hi_s   0 PULSE({vddd} 0 1.000u 2n 2n 2498n 4u)
Vcl    clamp_s   0 PULSE({vddd} 0 1.250u 2n 2n 2498n 4u)
Vclz   clamp_z_s 0 PULSE(0 {vddd} 0.625u 2n 2n 498n 4u)
Vsam   sample_s  0 PULSE(0 {vddd} 0.750u 2n 2n 2498n 4u)
Vdsw   dsw_s     0 PULSE(0 {vddd} 0.750u 2n 2n 2623n 4u)
Vsht   short_s   0 PULSE(0 {vddd} 3.500u 2n 2n 123n 4u)
Vpre   pre_s     0 PULSE({vddd} 0 0.625u 2n 2n 2998n 4u)

Raz    az_s      az_l      50
Rrst   rst_s     rst_l     50
Rthi   tp_hi_s   tp_hi_l   50
Rcl    clamp_s   clamp_l   50
Rclz   clamp_z_s clamp_z_l 50
Rsam   sample_s  sample_l  50
Rdsw   dsw_s     dsw_l     50
Rsht   short_s   short_l   50
Rpre   pre_s     pre_l     50

* no power-down
Vslp   sleep_s   0 0
Vwake  wake_s    0 0
Rslp   sleep_s   sleep_l   50
Rwake  wake_s    wake_l    50

* the guard's flag into the sequencer's input
Cover  over      0 2f
