noise: input-referred noise estimate, 1 pF range
* ----------------------------------------------------------------------------
* noise.sp
* Noise of the 1 pF range in the integration state
* ----------------------------------------------------------------------------

* ngspice's devices are silent in transient, so this is an estimate: .noise
* in the integration state, weighted by the double sampling, plus kT/C of
* every reset and sampled node through gains measured here. The switch
* controls hold the integration state in .ac and .noise (DC value) and run
* one frame in transient (PULSE).

.param vddd = 1.2
.param inject_gate = 0
.param inject_det = 0
.param clamp_closed = 0

.include bench_env.inc
.include ../cells/rssi_channel.spice

Ipd    det 0 DC 0 AC 1

* switch drivers at vddd level through 50 Ohm, as the sequencer's phases:
* the DC values hold the integration state for .ac and .noise, and the
* pulses run one frame in transient through the channel's own buffers and
* level shifters
Vaz    az_s      0 DC 0       PULSE({vddd} 0 0.875u 2n 2n 2623n 4u)
Vrst   rst_s     0 DC 0       PULSE({vddd} 0 1.000u 2n 2n 2373n 4u)
Vthi   tp_hi_s   0 DC 0       PULSE({vddd} 0 1.000u 2n 2n 2498n 4u)
Vcl    clamp_s   0 DC {vddd * clamp_closed} PULSE({vddd} 0 1.250u 2n 2n 2498n 4u)
Vclz   clamp_z_s 0 DC 0       PULSE(0 {vddd} 0.625u 2n 2n 498n 4u)
Vsam   sample_s  0 DC {vddd}  PULSE(0 {vddd} 0.750u 2n 2n 2498n 4u)
Vdsw   dsw_s     0 DC {vddd}  PULSE(0 {vddd} 0.750u 2n 2n 2623n 4u)
Vsht   short_s   0 DC 0       PULSE(0 {vddd} 3.500u 2n 2n 123n 4u)
Vpre   pre_s     0 DC 0       PULSE({vddd} 0 0.625u 2n 2n 2998n 4u)
Raz    az_s      az_l      50
Rrst   rst_s     rst_l     50
Rthi   tp_hi_s   tp_hi_l   50
Rcl    clamp_s   clamp_l   50
Rclz   clamp_z_s clamp_z_l 50
Rsam   sample_s  sample_l  50
Rdsw   dsw_s     dsw_l     50
Rsht   short_s   short_l   50
Rpre   pre_s     pre_l     50
Vtlo   tp_lo_l   0 0
Venb   en_b_l    0 0
Venc   en_c_l    0 0
Vend   en_d_l    0 0
Vslp   sleep_l   0 0
Vwake  wake_l    0 0

* no guard: its trip input rests low
Xdrv   vdda vddd 0 vbp 0
+      az_l rst_l tp_hi_l tp_lo_l clamp_l clamp_z_l sample_l dsw_l short_l pre_l en_b_l en_c_l en_d_l
+      sleep_l wake_l
+      az rst tp_hi tp_lo clamp clamp_z sample sample_n dsw short pre en_b en_b_n en_c en_c_n en_d en_d_n
+      arm sleep sleep_n wake wake_n xup
+      channel_drivers

* the channel's analog path, 1 pF range
Xbias  ibias vbp vcp vcn sleep sleep_n wake wake_n vdda 0  bias_mirror
Xcore  det o vref amp_in az rst tp_hi tp_lo en_b en_b_n en_c en_c_n en_d en_d_n
+      dsw short pre vcn vcp vbp vdda 0  integrator_core
Xsh    o z clamp clamp_z sample sample_n 0 vbp vdda 0  sample_hold
Xout   z out vbp vdda 0  output_buffer
.nodeset v(z)=0

* Gate and det have no DC path in the integration state; these hold the
* reset operating point, open above a few hertz. The transient opens their
* switches, because a 1 GH inductor left in it stopped the run at the fast
* corner and its stored current moved the residues.
Lgate  amp_in gate_dc 1g
Ldet   det    det_dc  1g
Sgate  gate_dc o      dc_path 0 dc_switch
Sdet   det_dc  vref   dc_path 0 dc_switch
Vdcp   dc_path 0 DC 1 PULSE(0 0 0 1n 1n 1 2)
.model dc_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

* the corner's MIM unit in pF
Vunit  unit_pf 0 {1e12 * mim_unit}

* Test charges of 1 fC, in runs of their own, on the gate just after the
* auto-zero release and on det just after the reference release, whose gate
* falls over about 40 ns. The post script takes each run's held out less the
* run without a charge.
Vqg    qg_s  0 PWL(0 0 0.890u 0 0.891u {inject_gate})
Cqg    qg_s  amp_in 1f
Vqd    qd_s  0 PWL(0 0 1.050u 0 1.051u {inject_det})
Cqd    qd_s  det 1f

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* continuous noise at z, ahead of the output follower, and at out, from 1 Hz
* so that the post script can take the output follower's lower bound
noise v(z) ipd dec 20 1 1g
setplot noise1
wrdata z_noise.txt onoise_spectrum
noise v(out) ipd dec 20 1 1g
setplot noise3
wrdata output_noise.txt onoise_spectrum

* noise at x and the hold's transfer from x to z, for the window's first
* sample, which the x clamp takes through its own band
noise v(xsh.x) ipd dec 20 1 1g
setplot noise5
wrdata x_noise.txt onoise_spectrum
ac dec 20 1 1g
let hold = v(z) / v(xsh.x)
wrdata hold_transfer.txt hold

* gains from the photocurrent, 10 kHz
ac lin 1 10k 10k
let x_ratio = mag(v(xsh.x) / v(o))
let h_ratio = mag(v(xsh.h) / v(o))
let z_ratio = mag(v(z) / v(o))
let out_ratio = mag(v(out) / v(o))
let gate_ratio = mag(v(amp_in) / v(det))
let out_per_coulomb = mag(v(out)) * 2 * pi * 10e3
print x_ratio h_ratio z_ratio out_ratio gate_ratio out_per_coulomb

* x against o with the x clamp closed
alterparam clamp_closed = 1
reset
ac dec 20 1 1g
let clamped = v(xsh.x) / v(o)
wrdata clamp_transfer.txt clamped
alterparam clamp_closed = 0
reset

* residues of charges put on the gate and on det before the window
tran 2n 3.2u
meas tran unit_pf FIND v(unit_pf) AT=1u
let unit_farad = unit_pf * 1e-12
print unit_farad
meas tran out_base FIND v(out) AT=3.2u
alterparam inject_gate = 1
reset
tran 2n 3.2u
meas tran out_gate FIND v(out) AT=3.2u
alterparam inject_gate = 0
alterparam inject_det = 1
reset
tran 2n 3.2u
meas tran out_det FIND v(out) AT=3.2u
.endc
