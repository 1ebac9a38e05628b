* ----------------------------------------------------------------------------
* sample_hold.spice
* Level-shift clamp, first follower and clamped hold
* ----------------------------------------------------------------------------

.subckt sample_hold o z clamp clamp_z sample sample_n xup vbp vdda vss

* Junction areas come from the kit subcircuits (as and ad left at 0).

* ----------------------------------------------------------------------------
* Level shift and x clamp
* ----------------------------------------------------------------------------

* Cls, bottom plates on o
* o drives Cls at its own slope while x is clamped in the first 250 ns of
* the ramp, and det steps by that current over the amplifier's gm when the
* clamp lets go, so Cls is kept to six units.
Xcls1     x    o    cap_cmim w=18.2u l=18.2u          ; 0.5 pF unit
Xcls2     x    o    cap_cmim w=18.2u l=18.2u          ; 0.5 pF unit
Xcls3     x    o    cap_cmim w=18.2u l=18.2u          ; 0.5 pF unit
Xcls4     x    o    cap_cmim w=18.2u l=18.2u          ; 0.5 pF unit
Xcls5     x    o    cap_cmim w=18.2u l=18.2u          ; 0.5 pF unit
Xcls6     x    o    cap_cmim w=18.2u l=18.2u          ; 0.5 pF unit
Xcpb_ls1  o    vss  cparasitic c=25f                  ; bottom plate, estimated
Xcpb_ls2  o    vss  cparasitic c=25f                  ; bottom plate, estimated
Xcpb_ls3  o    vss  cparasitic c=25f                  ; bottom plate, estimated
Xcpb_ls4  o    vss  cparasitic c=25f                  ; bottom plate, estimated
Xcpb_ls5  o    vss  cparasitic c=25f                  ; bottom plate, estimated
Xcpb_ls6  o    vss  cparasitic c=25f                  ; bottom plate, estimated

* o load of the two units taken out of Cls
* The margin of the reset loop while fb is shorted to o and x floats rests
* on the load of o, which the bottom plates of Cls gave.
Xco       o    vss  cap_cmim w=5.7u l=5.7u            ; 50 fF

* x clamp
* Its release opens the window. z is released while x is still clamped, so
* h's reference and x's start are taken at the same level and the window
* starts without the hold's lag. With no series resistor (5 ns with Cls) x
* and h settle from the reference release before z lets go. x floats about
* 0.2 V below vss from the reset edge of o until the clamp closes, after o
* has returned.
XMxc      x    clamp  vss  vss  sg13_hv_nmos w=1u l=0.45u   ; 1.5 kOhm on, small injection into x

* overload
* xup, a guard trip once the x clamp is open, pulls x up towards vdda less a
* threshold, so a guarded frame reads above full scale even when o reached
* its top before the window opened. Open, the device adds only its source
* junction to x.
XMxt      vdda xup    x    vss  sg13_hv_nmos w=1u l=0.45u

* ----------------------------------------------------------------------------
* First follower
* ----------------------------------------------------------------------------

XMsf1     vss  x    s1    s1    sg13_hv_pmos w=80u l=0.5u ng=8   ; wide for gm, 1/gm 2.6 kOhm at 20 uA, VSG 0.75 V at ss -40 C
XMsrc1a   s1   vbp  vdda  vdda  sg13_hv_pmos w=4u  l=2u          ; four shared 5 uA units
XMsrc1b   s1   vbp  vdda  vdda  sg13_hv_pmos w=4u  l=2u
XMsrc1c   s1   vbp  vdda  vdda  sg13_hv_pmos w=4u  l=2u
XMsrc1d   s1   vbp  vdda  vdda  sg13_hv_pmos w=4u  l=2u
Xcnw1     s1   vss  cparasitic c=25f                             ; SF1 n-well, estimated

* ----------------------------------------------------------------------------
* Sample gate
* ----------------------------------------------------------------------------

* Ch + C2 must settle from the sample closing to the z clamp release after a
* bright frame. SF1's 1/gm already gives 21 ns on 8 pF, so the series
* resistor is kept small. With z floating h lags x by about 17 ns, which the
* delay of the sample line in the channel's drivers puts back.
* The gates take about 10 ns to switch through their resistors: a faster
* edge kicked s1 and, through SF1, x and Cls, o and det by about 1 mV.
XRsg      sample   sample_g  vss  rhigh w=0.5u l=100u
XRsgn     sample_n sample_gn vss  rhigh w=0.5u l=100u
XMsn      s1   sample_g   hs   vss   sg13_hv_nmos w=4u  l=0.45u   ; low end of s1, with XMsp 0.35 to 1.05 kOhm
XMsp      s1   sample_gn  hs   vdda  sg13_hv_pmos w=10u l=0.4u    ; high end of s1, wider for hole mobility
XRhs      hs   h         vss  rppd w=1u l=3u                     ; 0.84 kOhm

* ----------------------------------------------------------------------------
* Hold and second coupling
* ----------------------------------------------------------------------------

* Ch, bottom plates on vss, so they need no bottom-plate load
Xch1      h    vss  cap_cmim w=18.2u l=18.2u          ; 0.5 pF unit
Xch2      h    vss  cap_cmim w=18.2u l=18.2u          ; 0.5 pF unit
Xch3      h    vss  cap_cmim w=18.2u l=18.2u          ; 0.5 pF unit
Xch4      h    vss  cap_cmim w=18.2u l=18.2u          ; 0.5 pF unit
Xch5      h    vss  cap_cmim w=18.2u l=18.2u          ; 0.5 pF unit
Xch6      h    vss  cap_cmim w=18.2u l=18.2u          ; 0.5 pF unit
Xch7      h    vss  cap_cmim w=18.2u l=18.2u          ; 0.5 pF unit
Xch8      h    vss  cap_cmim w=18.2u l=18.2u          ; 0.5 pF unit

* C2, bottom plates on h to keep z light
Xc2_1     z    h    cap_cmim w=18.2u l=18.2u          ; 0.5 pF unit
Xc2_2     z    h    cap_cmim w=18.2u l=18.2u          ; 0.5 pF unit
Xc2_3     z    h    cap_cmim w=18.2u l=18.2u          ; 0.5 pF unit
Xc2_4     z    h    cap_cmim w=18.2u l=18.2u          ; 0.5 pF unit
Xc2_5     z    h    cap_cmim w=18.2u l=18.2u          ; 0.5 pF unit
Xc2_6     z    h    cap_cmim w=18.2u l=18.2u          ; 0.5 pF unit
Xc2_7     z    h    cap_cmim w=18.2u l=18.2u          ; 0.5 pF unit
Xc2_8     z    h    cap_cmim w=18.2u l=18.2u          ; 0.5 pF unit
Xcpb_c2_1 h    vss  cparasitic c=25f                  ; bottom plate, estimated
Xcpb_c2_2 h    vss  cparasitic c=25f                  ; bottom plate, estimated
Xcpb_c2_3 h    vss  cparasitic c=25f                  ; bottom plate, estimated
Xcpb_c2_4 h    vss  cparasitic c=25f                  ; bottom plate, estimated
Xcpb_c2_5 h    vss  cparasitic c=25f                  ; bottom plate, estimated
Xcpb_c2_6 h    vss  cparasitic c=25f                  ; bottom plate, estimated
Xcpb_c2_7 h    vss  cparasitic c=25f                  ; bottom plate, estimated
Xcpb_c2_8 h    vss  cparasitic c=25f                  ; bottom plate, estimated

* z clamp
* When the sample closes after a bright frame, h falls and C2 pulls z about
* 0.15 V below vss through this switch while it is on.
XMzc      z    clamp_z  vss  vss  sg13_hv_nmos w=1u l=0.45u   ; 1.5 kOhm on, small junction and injection on z

* ----------------------------------------------------------------------------
* Wire loads, estimated
* ----------------------------------------------------------------------------

Xcw_x     x    vss  cparasitic c=10f
Xcw_h     h    vss  cparasitic c=10f
Xcw_z     z    vss  cparasitic c=20f

.ends sample_hold
