model_caps: effective feedback groups and test unit of the core
* ----------------------------------------------------------------------------
* model_caps.sp
* Feedback and test capacitance of the core, small signal
* ----------------------------------------------------------------------------

* The core sits in its integration state with dsw closed, so det reaches fb.
* det is driven at 10 kHz around vref while o and the gate are held, so the
* current into o's source is the range's feedback capacitance, with every
* plate, switch and wire that extraction gives. The test unit is the current
* into vref with tp held at vref, less the same current with tp floating,
* both on range 0.

.param vddd = 1.2

.include bench_env.inc

* integration state, range lines set by the control block
Vaz    az      0 0
Vrst   rst     0 0
Vthi   tp_hi   0 {vdd}
Vtlo   tp_lo   0 0
Vdsw   dsw     0 {vdd}
Vsht   short   0 0
Vpre   pre     0 0
Venb   en_b    0 0
Venc   en_c    0 0
Vend   en_d    0 0
Venbn  en_b_n  0 {vdd}
Vencn  en_c_n  0 {vdd}
Vendn  en_d_n  0 {vdd}

Xbias  ibias vbp vcp vcn 0 vdda 0 vdda vdda 0  bias_mirror
Xcore  det o vref amp_in az rst tp_hi tp_lo en_b en_b_n en_c en_c_n en_d en_d_n
+      dsw short pre vcn vcp vbp vdda 0  integrator_core

* det driven, o at mid-swing and the gate near its auto-zero level, both held
Vdet   det_s  0 DC 1.0 AC 1
Rdet   det_s  det 10
Vo     o      0 1.6
Vgate  amp_in 0 0.85

Vunit  unit_f 0 {mim_unit}

.control
op
let unit_cap_f = v(unit_f)
let supply = v(vdda)
print unit_cap_f
set supply = "$&supply"

* range 0, test plate held and floating, C = Im(I) / (2 pi 10 kHz)
ac lin 1 10k 10k
let cap_range0_f = imag(i(vo)) / 62831.853
let vref_tp_held_f = imag(i(vref)) / 62831.853
print cap_range0_f vref_tp_held_f

alter vthi dc = 0
ac lin 1 10k 10k
let vref_tp_floating_f = imag(i(vref)) / 62831.853
print vref_tp_floating_f
alter vthi dc = $supply

* ranges 1 to 3, one group more each
alter venb dc = $supply
alter venbn dc = 0
ac lin 1 10k 10k
let cap_range1_f = imag(i(vo)) / 62831.853
print cap_range1_f

alter venc dc = $supply
alter vencn dc = 0
ac lin 1 10k 10k
let cap_range2_f = imag(i(vo)) / 62831.853
print cap_range2_f

alter vend dc = $supply
alter vendn dc = 0
ac lin 1 10k 10k
let cap_range3_f = imag(i(vo)) / 62831.853
print cap_range3_f
.endc
