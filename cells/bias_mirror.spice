* ------------------------------------------------------------------------------
* bias_mirror.spice
* Bias currents and cascode gates from 5 uA
* ------------------------------------------------------------------------------

* Junction areas and perimeters are computed by the kit subcircuit (as, ad, ps,
* pd left at 0).

.subckt bias_mirror ibias vbp vcp vcn sleep sleep_n wake wake_n vdda vss

* ------------------------------------------------------------------------------
* Mirrors
* ------------------------------------------------------------------------------

XMN0  bias_in bias_in vss vss   sg13_hv_nmos w=4u l=2u  ; takes the bench 5 uA, long for matching
XMN1  vbp_d  bias_in vss  vss   sg13_hv_nmos w=4u l=2u  ; 5 uA into the PMOS reference
XMP0  vbp_d  vbp_d  vdda  vdda  sg13_hv_pmos w=4u l=2u  ; the shared 5 uA unit, diode

* ------------------------------------------------------------------------------
* Cascode gates
* ------------------------------------------------------------------------------

XMN2  vcp    bias_in vss  vss   sg13_hv_nmos w=4u l=2u  ; 5 uA into the vcp diode
XMP1  vcp    vcp    vdda  vdda  sg13_hv_pmos w=3u l=4u  ; weak diode, leaves 0.37 to 0.48 V across the amplifier source
XMP2  vcn    vbp    vdda  vdda  sg13_hv_pmos w=4u l=2u  ; one unit, 5 uA into the vcn diode
XMN3  vcn    vcn    vss   vss   sg13_hv_nmos w=2u l=3u  ; weak diode, leaves 0.21 to 0.25 V on the input device at Veq

* ------------------------------------------------------------------------------
* Filters
* ------------------------------------------------------------------------------

* Two long PMOS in triode (about 2 MOhm, the model stops at l=10u) with 4 pF
* put the vbp corner near 20 kHz. Without them the mirror's own noise reaches
* out through the follower sources unfiltered. The large capacitance keeps
* the kick of the follower sources' drain edges small, because the line
* recovers from it only slowly and out drifts while it does.
XMRb1 vbp_m  vss    vbp_d vdda  sg13_hv_pmos w=0.3u l=10u
XMRb2 vbp    vss    vbp_m vdda  sg13_hv_pmos w=0.3u l=10u

* The vdda-referenced units have their bottom plates on vdda, so substrate noise
* stays off vbp and vcp. The vcn unit is turned over, because its reference is
* the substrate and its bottom-plate load then adds to the filter.
XCbp1    vbp   vdda  cap_cmim   w=18.2u l=18.2u
XCbp2    vbp   vdda  cap_cmim   w=18.2u l=18.2u
XCbp3    vbp   vdda  cap_cmim   w=18.2u l=18.2u
XCbp4    vbp   vdda  cap_cmim   w=18.2u l=18.2u
XCbp5    vbp   vdda  cap_cmim   w=18.2u l=18.2u
XCbp6    vbp   vdda  cap_cmim   w=18.2u l=18.2u
XCbp7    vbp   vdda  cap_cmim   w=18.2u l=18.2u
XCbp8    vbp   vdda  cap_cmim   w=18.2u l=18.2u
XCcp1    vcp   vdda  cap_cmim   w=18.2u l=18.2u
XCcn1    vss   vcn   cap_cmim   w=18.2u l=18.2u
Xcpb_bp1 vdda  vss   cparasitic c=25f
Xcpb_bp2 vdda  vss   cparasitic c=25f
Xcpb_bp3 vdda  vss   cparasitic c=25f
Xcpb_bp4 vdda  vss   cparasitic c=25f
Xcpb_bp5 vdda  vss   cparasitic c=25f
Xcpb_bp6 vdda  vss   cparasitic c=25f
Xcpb_bp7 vdda  vss   cparasitic c=25f
Xcpb_bp8 vdda  vss   cparasitic c=25f
Xcpb_cp1 vdda  vss   cparasitic c=25f
Xcpb_cn1 vcn   vss   cparasitic c=25f

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

* The input is opened rather than sunk, because a sunk input would still draw
* the source's 5 uA. Every line is then parked at the rail that turns its
* devices off.
XMsi  ibias   sleep_n bias_in vss  sg13_hv_nmos w=2u l=1u     ; input switch, long for low leakage
XMsd  bias_in sleep   vss    vss   sg13_hv_nmos w=1u l=1u     ; reference gate to vss
XMsb  vbp     sleep_n vdda   vdda  sg13_hv_pmos w=1u l=1u     ; vbp to vdda
XMsp  vcp     sleep_n vdda   vdda  sg13_hv_pmos w=1u l=1u     ; vcp to vdda
XMsn  vcn     sleep   vss    vss   sg13_hv_nmos w=1u l=1u     ; vcn to vss

* Filter bypass for the wake-up
* vbp returns from vdda at the reference's 5 uA and then settles with the
* diode's 1/gm, both through the bypass. The bypass leaves its channel charge
* on vbp as it opens (1.4 mV), which only the filter's 8 us constant would
* remove, so a half-size dummy driven by the complement takes it back.
XMwk  vbp     wake_n  vbp_d  vdda  sg13_hv_pmos w=4u l=0.45u  ; wide, so the diode alone sets the settling
XMwd  vbp     wake    vbp    vdda  sg13_hv_pmos w=2u l=0.45u  ; dummy, half of XMwk

.ends
