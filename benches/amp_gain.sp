amp_gain: open-loop gain of the core at mid-swing
* ----------------------------------------------------------------------------
* amp_gain.sp
* Open-loop DC gain of the core at mid-swing
* ----------------------------------------------------------------------------

* Every switch is open and the gate is driven from amp_in. A slow servo sets
* the gate so that o sits 0.75 V above the gate, which is Veq + 0.75 V to
* within the gate's own 0.2 mV of travel, and is open at the AC frequencies.

.param vddd = 1.2

.include bench_env.inc

* switch controls, range 0, every switch open
Vaz    az     0 0
Vrst   rst    0 0
Vthi   tp_hi  0 0
Vtlo   tp_lo  0 0
Vdsw   dsw    0 0
Vsht   short  0 0
Vpre   pre    0 0
Venb   en_b   0 0
Venc   en_c   0 0
Vend   en_d   0 0
Venbn  en_b_n 0 {vdd}
Vencn  en_c_n 0 {vdd}
Vendn  en_d_n 0 {vdd}
Vcl    clamp  0 {vdd}
Vclz   clamp_z 0 0
Vsam   sample 0 {vdd}
Vsamn  sample_n 0 0

Xbias  ibias vbp vcp vcn 0 vdda 0 vdda vdda 0  bias_mirror
Xcore  det o vref amp_in az rst tp_hi tp_lo en_b en_b_n en_c en_c_n en_d en_d_n
+      dsw short pre vcn vcp vbp vdda 0  integrator_core
Xsh    o z clamp clamp_z sample sample_n 0 vbp vdda 0  sample_hold
Xout   z out vbp vdda 0  output_buffer

* servo and AC drive on the gate
Bservo servo 0 V = 0.8 + 10 * (v(o) - v(amp_in) - 0.75)
Rservo servo slow 1g
Cservo slow 0 1
Vdrive amp_in slow DC 0 AC 1
.nodeset v(amp_in)=0.85 v(o)=1.6 v(z)=0

.control
op
let o_dc_v = v(o)
let gate_dc_v = v(amp_in)
print o_dc_v
print gate_dc_v
ac dec 10 1 1g
meas ac gain_db FIND vdb(o) AT=10
meas ac unity_hz WHEN vdb(o)=0
.endc
