core_gain: open-loop gain of the drawn core at mid-swing
* ----------------------------------------------------------------------------
* core_gain.sp
* Open-loop DC gain of the drawn core at mid-swing
* ----------------------------------------------------------------------------

* Every switch is open and the gate is driven from amp_in. A slow servo sets
* the gate so that o sits 0.75 V above it, as in amp_gain, and is open at
* the AC frequencies. The core is simulated alone, so nothing outside it
* loads o.

* The bias comes from the bias_mirror schematic, which the configuration
* does not list because it has no layout. bench_env.inc is left out, because
* its ADC load would hang on a node that this bench does not have.
.include $ROOT/cells/bias_mirror.spice

* supplies, reference and bias, as in bench_env.inc
Vdda   vdda   0 {vdd}
Vref   vref_s 0 1.0
Rref   vref_s vref 100
Cref   vref   0 100p
Ibias  vdda ibias 5u
Rbias  vdda ibias 50meg

* photodiode
Cpd    det 0 1p
Rpd    det 0 10g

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

Xbias  ibias vbp vcp vcn 0 vdda 0 vdda vdda 0  bias_mirror
Xcore  det o vref amp_in az rst tp_hi tp_lo en_b en_b_n en_c en_c_n en_d en_d_n
+      dsw short pre vcn vcp vbp vdda 0  integrator_core

* servo and AC drive on the gate
Bservo servo 0 V = 0.8 + 10 * (v(o) - v(amp_in) - 0.75)
Rservo servo slow 1g
Cservo slow 0 1
Vdrive amp_in slow DC 0 AC 1
.nodeset v(amp_in)=0.85 v(o)=1.6

.control
op
let o_dc_v = v(o)
let gate_dc_v = v(amp_in)
print o_dc_v
print gate_dc_v
ac dec 10 1 1g
meas ac gain_db FIND vdb(o) AT=10
.endc
