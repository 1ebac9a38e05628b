* ----------------------------------------------------------------------------
* feedback_bank.spice
* Switched MIM feedback capacitors, 1 to 8 pF
* ----------------------------------------------------------------------------

* Every unit is cap_cmim 18.2 x 18.2 um (0.5 pF), top plate towards fb so that
* the bottom-plate load lands on o or on a parked outer plate. Units are separate instances so that each draws its own
* mismatch. MOS junction areas are left to the kit subcircuit (as = ad = 0).

.subckt feedback_bank o fb vref en_b en_b_n en_c en_c_n en_d en_d_n vdda vss

* group A, 1 pF, never switched
XCa1  fb  o     cap_cmim w=18.2u l=18.2u
XCa2  fb  o     cap_cmim w=18.2u l=18.2u

* group B, 1 pF
XCb1  db  ob    cap_cmim w=18.2u l=18.2u
XCb2  db  ob    cap_cmim w=18.2u l=18.2u
XMbd  fb    en_b   db   vss  sg13_hv_nmos w=1u  l=0.45u  ; 3 kOhm into 1 pF, 3 ns
XMbn  ob    en_b   o    vss  sg13_hv_nmos w=2u  l=0.45u  ; o side, low half of the swing
XMbp  ob    en_b_n o    vdda sg13_hv_pmos w=4u l=0.40u ; o side, high half of the swing
XMbpd db    en_b_n vref vss  sg13_hv_nmos w=1u  l=0.45u  ; park inner plate
XMbpo ob    en_b_n vref vss  sg13_hv_nmos w=1u  l=0.45u  ; park outer plate

* group C, 2 pF
XCc1  dc  oc    cap_cmim w=18.2u l=18.2u
XCc2  dc  oc    cap_cmim w=18.2u l=18.2u
XCc3  dc  oc    cap_cmim w=18.2u l=18.2u
XCc4  dc  oc    cap_cmim w=18.2u l=18.2u
XMcd  fb    en_c   dc   vss  sg13_hv_nmos w=2u  l=0.45u  ; scaled with the group
XMcn  oc    en_c   o    vss  sg13_hv_nmos w=4u  l=0.45u
XMcp  oc    en_c_n o    vdda sg13_hv_pmos w=8u l=0.40u
XMcpd dc    en_c_n vref vss  sg13_hv_nmos w=1u  l=0.45u
XMcpo oc    en_c_n vref vss  sg13_hv_nmos w=1u  l=0.45u

* group D, 4 pF
XCd1  dd  od    cap_cmim w=18.2u l=18.2u
XCd2  dd  od    cap_cmim w=18.2u l=18.2u
XCd3  dd  od    cap_cmim w=18.2u l=18.2u
XCd4  dd  od    cap_cmim w=18.2u l=18.2u
XCd5  dd  od    cap_cmim w=18.2u l=18.2u
XCd6  dd  od    cap_cmim w=18.2u l=18.2u
XCd7  dd  od    cap_cmim w=18.2u l=18.2u
XCd8  dd  od    cap_cmim w=18.2u l=18.2u
XMdd  fb    en_d   dd   vss  sg13_hv_nmos w=4u  l=0.45u
XMdn  od    en_d   o    vss  sg13_hv_nmos w=8u  l=0.45u
XMdp  od    en_d_n o    vdda sg13_hv_pmos w=16u l=0.40u
XMdpd dd    en_d_n vref vss  sg13_hv_nmos w=1u  l=0.45u
XMdpo od    en_d_n vref vss  sg13_hv_nmos w=1u  l=0.45u

* wiring

.ends feedback_bank
