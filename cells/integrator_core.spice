* ----------------------------------------------------------------------------
* integrator_core.spice
* Auto-zeroed capacitive-feedback integrator core
* ----------------------------------------------------------------------------

.include ctia_amp.spice
.include feedback_bank.spice

.subckt integrator_core det o vref amp_in az rst tp_hi tp_lo
+ en_b en_b_n en_c en_c_n en_d en_d_n dsw short pre vcn vcp vbp vdda vss

* Cc and every feedback plate sit on fb, which dsw joins to det only during
* integration. In reset, fb is shorted to o and then recharged towards vref,
* so the charge of the last window never passes through det or vref.

* amplifier and bank
Xamp  amp_in o vcn vcp vbp vdda vss  ctia_amp
Xbank o fb vref en_b en_b_n en_c en_c_n en_d en_d_n vdda vss  feedback_bank

* coupling capacitor Cc, 4 pF, bottom plates on fb
* 4 pF keeps (Cc + Cg)/Cc near 1.1, so a gate error reaches det almost 1:1.
XCc1  amp_in fb  cap_cmim w=18.2u l=18.2u
XCc2  amp_in fb  cap_cmim w=18.2u l=18.2u
XCc3  amp_in fb  cap_cmim w=18.2u l=18.2u
XCc4  amp_in fb  cap_cmim w=18.2u l=18.2u
XCc5  amp_in fb  cap_cmim w=18.2u l=18.2u
XCc6  amp_in fb  cap_cmim w=18.2u l=18.2u
XCc7  amp_in fb  cap_cmim w=18.2u l=18.2u
XCc8  amp_in fb  cap_cmim w=18.2u l=18.2u

* test capacitor Ct, 0.5 pF, bottom plate on tp
XCt   det tp  cap_cmim w=18.2u l=18.2u

* ----------------------------------------------------------------------------
* Auto-zero
* ----------------------------------------------------------------------------

* 1 kOhm against Cc + Cg keeps the reset loop's extra pole above 35 MHz.
XMaz  amp_in az   o      vss  sg13_hv_nmos w=2u l=0.45u

* The dummies take their gate from the switch's own gate through a low
* threshold inverter, so they turn on only once the switch is off. Driven
* from the level shifter's az_n they turned on up to 1.7 ns early and left
* the switch's whole charge on the gate.
XMazg amp_in az_d amp_in vss  sg13_hv_nmos w=1u   l=0.45u
XMazo o      az_d o      vss  sg13_hv_nmos w=1u   l=0.45u
XMdp  az_d   az   vdda   vdda sg13_hv_pmos w=0.5u l=2u       ; weak, threshold near 1 V
XMdn  az_d   az   vss    vss  sg13_hv_nmos w=4u   l=0.45u

* ----------------------------------------------------------------------------
* Detector switches
* ----------------------------------------------------------------------------

* rst holds det through the reset. Its gate edge of about 30 ns lets the
* loop absorb the switch's gate charge.
XRr   rst   rst_g  vss  rhigh w=0.5u l=200u                  ; about 0.6 MOhm
XMrst det   rst_g  vref vss  sg13_hv_nmos w=20u l=0.45u ng=2  ; about 100 Ohm, 0.6 mV at 6 uA

* dsw joins det to fb for the window. Its edges lag rst's by about 40 ns,
* so at the window's end rst already holds det when dsw lets go (det never
* floats), and dsw's channel charge is taken up by rst.
XRd1  dsw   dsw_r  vss  rhigh w=0.5u l=100u                  ; delay, with XMdc
XMdc  vss   dsw_r  vss  vss  sg13_hv_nmos w=10u l=4u         ; 0.2 pF gate load
XMa1p dsw_a dsw_r  vdda vdda sg13_hv_pmos w=1u   l=0.45u
XMa1n dsw_a dsw_r  vss  vss  sg13_hv_nmos w=0.5u l=0.45u
XMa2p dsw_b dsw_a  vdda vdda sg13_hv_pmos w=1u   l=0.45u
XMa2n dsw_b dsw_a  vss  vss  sg13_hv_nmos w=0.5u l=0.45u
XRd2  dsw_b dsw_g  vss  rhigh w=0.5u l=200u                  ; slow gate edge
XMdsw det   dsw_g  fb   vss  sg13_hv_nmos w=20u l=0.45u ng=2  ; about 100 Ohm in the loop

* short and recharge of fb
XRs   short short_g vss rhigh w=0.5u l=100u
XMsc  vss   short_g vss vss  sg13_hv_nmos w=4u l=4u          ; edge of about 20 ns
XMsh  fb    short_g o   vss  sg13_hv_nmos w=10u l=0.45u
XMpre fb    pre    vref vss  sg13_hv_nmos w=1u  l=4u         ; about 25 kOhm, 15 uA peak from vref

* test plate
* tp floats through the window and drifts by leakage; its slow return to
* vref keeps that step off det.
XRthi tp_hi tp_hi_g vss rhigh w=0.5u l=200u
XMthi tp    tp_hi_g vref vss sg13_hv_nmos w=1u l=0.45u
XMtlo tp    tp_lo   vss  vss sg13_hv_nmos w=1u l=1u          ; long, for less leakage into tp

.ends integrator_core
