* ----------------------------------------------------------------------------
* overload_guard.spice
* Detector-node overload guard with latched flag
* ----------------------------------------------------------------------------

.subckt overload_guard det vref arm vbp trip over vdda vddd vss

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

* The det half of the pair takes its half of the tail current through XRoff,
* so the pair balances with det about 45 mV below vref (5 uA times 9 kOhm).
* XMinr and XMind are matched units, each in its own n-well on its source.
* On a common well the det unit's 45 mV of back bias added another 22 mV.
XMtail tail   vbp    vdda   vdda  sg13_hv_pmos w=8u  l=2u     ; two 5 uA units
XMinr  load_r vref   tail   tail  sg13_hv_pmos w=4u  l=2u     ; 8 um2, 2.2 mV sigma for the pair
XRoff  tail   tail_d vss    rppd  w=1u   l=34u                ; 9 kOhm
XMind  load_d det    tail_d tail_d sg13_hv_pmos w=4u l=2u

* long NMOS mirror, so its mismatch reaches the input at a third
XMmr   load_r load_r vss    vss   sg13_hv_nmos w=2u  l=10u
XMmd   load_d load_r vss    vss   sg13_hv_nmos w=2u  l=10u

* second stage, small, because its gate is most of the load on load_d
XMcs   cmp_n  load_d vss    vss   sg13_hv_nmos w=0.5u l=0.5u
XMcl   cmp_n  vbp    vdda   vdda  sg13_hv_pmos w=4u  l=2u     ; one 5 uA unit, idle at vdda with no current

XMcip  cmp    cmp_n  vdda   vdda  sg13_hv_pmos w=1u  l=0.4u
XMcin  cmp    cmp_n  vss    vss   sg13_hv_nmos w=0.5u l=0.45u

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------

* set_n = not(arm and (cmp or trip)), so a low arm clears the latch and
* overrides the comparator
XMla   set_n  arm    vdda   vdda  sg13_hv_pmos w=1u  l=0.4u
XMlb   set_n  cmp    hold_p vdda  sg13_hv_pmos w=2u  l=0.4u
XMlc   hold_p trip   vdda   vdda  sg13_hv_pmos w=2u  l=0.4u
XMld1  set_n  cmp    hold_n vss   sg13_hv_nmos w=1u  l=0.45u
XMld2  set_n  trip   hold_n vss   sg13_hv_nmos w=1u  l=0.45u
XMle   hold_n arm    vss    vss   sg13_hv_nmos w=1u  l=0.45u

XMqp   trip   set_n  vdda   vdda  sg13_hv_pmos w=2u  l=0.4u
XMqn   trip   set_n  vss    vss   sg13_hv_nmos w=1u  l=0.45u

* ----------------------------------------------------------------------------
* Guard switch
* ----------------------------------------------------------------------------

XMg    det    trip   vref   vss   sg13_hv_nmos w=2u  l=0.45u  ; about 1 kOhm, 60 mV at 60 uA

* ----------------------------------------------------------------------------
* Flag to vddd
* ----------------------------------------------------------------------------

* hv pull-downs under a cross-coupled lv pair, so no device sees vdda across
* a thin oxide and the flag rests low with vddd absent
XMdn1  flag_n trip   vss    vss   sg13_hv_nmos w=1u  l=0.45u
XMdn2  flag   set_n  vss    vss   sg13_hv_nmos w=1u  l=0.45u
XMdp1  flag_n flag   vddd   vddd  sg13_lv_pmos w=0.3u l=0.13u
XMdp2  flag   flag_n vddd   vddd  sg13_lv_pmos w=0.3u l=0.13u
Xbov   over   flag   vddd   vss   sg13g2_buf_1

.ends
