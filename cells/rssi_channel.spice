* ----------------------------------------------------------------------------
* rssi_channel.spice
* RSSI channel top, analog path with switch drivers
* ----------------------------------------------------------------------------

* The blocks below are listed cells, whose schematics the simulator is given
* separately, so this file includes none of them.

.subckt rssi_channel vdda vddd vss det vref ibias out over
+ az_l rst_l tp_hi_l tp_lo_l clamp_l clamp_z_l sample_l dsw_l short_l pre_l en_b_l en_c_l en_d_l sleep_l wake_l

Xdrv   vdda vddd vss vbp trip
+      az_l rst_l tp_hi_l tp_lo_l clamp_l clamp_z_l sample_l dsw_l short_l pre_l en_b_l en_c_l en_d_l
+      sleep_l wake_l
+      az rst tp_hi tp_lo clamp clamp_z sample sample_n dsw short pre en_b en_b_n en_c en_c_n en_d en_d_n
+      arm sleep sleep_n wake wake_n xup
+      channel_drivers

* analog path
Xbias  ibias vbp vcp vcn sleep sleep_n wake wake_n vdda vss  bias_mirror
Xcore  det o vref amp_in az rst tp_hi tp_lo en_b en_b_n en_c en_c_n en_d en_d_n
+      dsw short pre vcn vcp vbp vdda vss  integrator_core
Xsh    o z clamp clamp_z sample sample_n xup vbp vdda vss  sample_hold
Xout   z out vbp vdda vss  output_buffer
Xgrd   det vref arm vbp trip over vdda vddd vss  overload_guard

.ends rssi_channel

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------

* One sg13g2 buffer and one level shifter for each phase, with the control
* wiring to the switches.
.subckt channel_drivers vdda vddd vss vbp trip
+ az_l rst_l tp_hi_l tp_lo_l clamp_l clamp_z_l sample_l dsw_l short_l pre_l en_b_l en_c_l en_d_l
+ sleep_l wake_l
+ az rst tp_hi tp_lo clamp clamp_z sample sample_n dsw short pre en_b en_b_n en_c en_c_n en_d en_d_n
+ arm sleep sleep_n wake wake_n xup

Xbaz   az_b      az_l      vddd vss  sg13g2_buf_1
Xbrst  rst_b     rst_l     vddd vss  sg13g2_buf_1
Xbthi  tp_hi_b   tp_hi_l   vddd vss  sg13g2_buf_1
Xbtlo  tp_lo_b   tp_lo_l   vddd vss  sg13g2_buf_1
Xbcl   clamp_b   clamp_l   vddd vss  sg13g2_buf_1
Xbclz  clamp_z_b clamp_z_l vddd vss  sg13g2_buf_1
Xbsam  sample_a  sample_l  vddd vss  sg13g2_buf_1
Xbdsw  dsw_b     dsw_l     vddd vss  sg13g2_buf_1
Xbsht  short_b   short_l   vddd vss  sg13g2_buf_1
Xbpre  pre_b     pre_l     vddd vss  sg13g2_buf_1
Xbenb  en_b_b    en_b_l    vddd vss  sg13g2_buf_1
Xbenc  en_c_b    en_c_l    vddd vss  sg13g2_buf_1
Xbend  en_d_b    en_d_l    vddd vss  sg13g2_buf_1
Xbslp  sleep_b   sleep_l   vddd vss  sg13g2_buf_1
Xbwak  wake_b    wake_l    vddd vss  sg13g2_buf_1

* sample delay
* The hold follows x with a lag of about 17 ns, so the sample opens about as
* much after its phase and the held value is o at the sequencer's edge.
XRsd   sample_a  sample_r  vss  rppd w=0.5u l=96u              ; 50 kOhm
XCsd   sample_r  vss       cap_cmim w=18.2u l=18.2u             ; 0.5 pF, with XRsd 17 ns to vddd/2
Xbsd   sample_b  sample_r  vddd vss  sg13g2_buf_1

Xlaz   az_b      az      az_n      vdda vddd vss  level_shifter
Xlrst  rst_b     rst     rst_n     vdda vddd vss  level_shifter
Xlthi  tp_hi_b   tp_hi_ls  tp_hi_n   vdda vddd vss  level_shifter
Xltlo  tp_lo_b   tp_lo_ls  tp_lo_n   vdda vddd vss  level_shifter
Xlcl   clamp_b   clamp   clamp_n   vdda vddd vss  level_shifter
Xlclz  clamp_z_b clamp_z clamp_z_n vdda vddd vss  level_shifter
Xlsam  sample_b  sample  sample_n  vdda vddd vss  level_shifter
Xldsw  dsw_b     dsw_ls    dsw_n     vdda vddd vss  level_shifter
Xlsht  short_b   short   short_n   vdda vddd vss  level_shifter
Xlpre  pre_b     pre     pre_n     vdda vddd vss  level_shifter
Xlenb  en_b_b    en_b_ls en_b_nls  vdda vddd vss  level_shifter
Xlenc  en_c_b    en_c_ls en_c_nls  vdda vddd vss  level_shifter
Xlend  en_d_b    en_d_ls en_d_nls  vdda vddd vss  level_shifter
Xlslp  sleep_b   sleep   sleep_n   vdda vddd vss  level_shifter
Xlwak  wake_b    wake    wake_n    vdda vddd vss  level_shifter

* control wiring, about 100 um each
XWaz   az       vss  cparasitic c=10f
XWrst  rst      vss  cparasitic c=10f
XWdsw  dsw      vss  cparasitic c=10f
XWsht  short    vss  cparasitic c=10f
XWcl   clamp    vss  cparasitic c=10f
XWclz  clamp_z  vss  cparasitic c=10f
XWsam  sample   vss  cparasitic c=10f
XWsamn sample_n vss  cparasitic c=10f
XWthi  tp_hi    vss  cparasitic c=10f
XWtlo  tp_lo    vss  cparasitic c=10f
XWslp  sleep    vss  cparasitic c=10f
XWslpn sleep_n  vss  cparasitic c=10f
XWwak  wake     vss  cparasitic c=10f
XWwakn wake_n   vss  cparasitic c=10f

* range lines
* The select lines rise in about 150 ns and fall in about 30 ns, and the
* park lines rise in about 150 ns and fall fast, so a group's select
* switches open before its park switches close, and close only after they
* open. A hold changes the range at once, inside a window too, and the park
* switches then close about 100 ns later, once rst holds det and dsw is
* open, so the outer plates' charge goes into vref with det following it.
* The level shifter's out_n rises about 1.5 ns before its out falls, and
* with both sets closed o was tied to vref through the bank. A fast fall of
* the select lines inside a window put the fb-side switches' charge onto
* det faster than the loop takes it (20 mV on range 3).
XMebp  en_b_r    en_b_nls  vdda    vdda sg13_hv_pmos w=1u   l=0.4u
XRebp  en_b_r    en_b      vss     rhigh w=0.5u l=200u                ; about 0.6 MOhm
XMebn  en_b_f    en_b_nls  vss     vss  sg13_hv_nmos w=1u   l=0.45u
XRebf  en_b_f    en_b      vss     rhigh w=0.5u l=40u                 ; about 0.12 MOhm, 30 ns
XCebp  en_b      vss       cap_cmim w=12.9u l=12.9u                   ; 0.25 pF, 150 ns with XRebp
XMenbp en_b_nr   en_b_ls   vdda    vdda sg13_hv_pmos w=1u   l=0.4u
XRenbp en_b_nr   en_b_n    vss     rhigh w=0.5u l=200u
XMenbn en_b_n    en_b_ls   vss     vss  sg13_hv_nmos w=1u   l=0.45u
XCenbp en_b_n    vss       cap_cmim w=12.9u l=12.9u
XMecp  en_c_r    en_c_nls  vdda    vdda sg13_hv_pmos w=1u   l=0.4u
XRecp  en_c_r    en_c      vss     rhigh w=0.5u l=200u
XMecn  en_c_f    en_c_nls  vss     vss  sg13_hv_nmos w=1u   l=0.45u
XRecf  en_c_f    en_c      vss     rhigh w=0.5u l=40u
XCecp  en_c      vss       cap_cmim w=12.9u l=12.9u
XMencp en_c_nr   en_c_ls   vdda    vdda sg13_hv_pmos w=1u   l=0.4u
XRencp en_c_nr   en_c_n    vss     rhigh w=0.5u l=200u
XMencn en_c_n    en_c_ls   vss     vss  sg13_hv_nmos w=1u   l=0.45u
XCencp en_c_n    vss       cap_cmim w=12.9u l=12.9u
XMedp  en_d_r    en_d_nls  vdda    vdda sg13_hv_pmos w=1u   l=0.4u
XRedp  en_d_r    en_d      vss     rhigh w=0.5u l=200u
XMedn  en_d_f    en_d_nls  vss     vss  sg13_hv_nmos w=1u   l=0.45u
XRedf  en_d_f    en_d      vss     rhigh w=0.5u l=40u
XCedp  en_d      vss       cap_cmim w=12.9u l=12.9u
XMendp en_d_nr   en_d_ls   vdda    vdda sg13_hv_pmos w=1u   l=0.4u
XRendp en_d_nr   en_d_n    vss     rhigh w=0.5u l=200u
XMendn en_d_n    en_d_ls   vss     vss  sg13_hv_nmos w=1u   l=0.45u
XCendp en_d_n    vss       cap_cmim w=12.9u l=12.9u

* x pull-up
* The trip pulls x up only once the x clamp has let go, so the two never
* fight when light rails o before the window opens.
XMtip  trip_n    trip      vdda    vdda sg13_hv_pmos w=1u   l=0.4u
XMtin  trip_n    trip      vss     vss  sg13_hv_nmos w=0.5u l=0.45u
XMxpa  xup_m     trip_n    vdda    vdda sg13_hv_pmos w=2u   l=0.4u
XMxpb  xup       clamp     xup_m   vdda sg13_hv_pmos w=2u   l=0.4u
XMxpc  xup       trip_n    vss     vss  sg13_hv_nmos w=1u   l=0.45u
XMxpd  xup       clamp     vss     vss  sg13_hv_nmos w=1u   l=0.45u

* dsw gate
* A trip opens dsw, so the integrator holds o from the trip to the reset.
XMdwa  dsw_m     dsw_n     vdda    vdda sg13_hv_pmos w=2u   l=0.4u
XMdwb  dsw       trip      dsw_m   vdda sg13_hv_pmos w=2u   l=0.4u
XMdwc  dsw       dsw_n     vss     vss  sg13_hv_nmos w=1u   l=0.45u
XMdwd  dsw       trip      vss     vss  sg13_hv_nmos w=1u   l=0.45u

* guard arm
* The reference switch's gate rises through about 0.6 MOhm and conducts 24
* to 36 ns after rst. arm falls through the same resistor onto about four
* times that gate's load, so the guard lets go of det only once rst holds
* it. Taken from rst itself, arm would leave det unheld in between.
XRarm  rst       arm_d     vss     rhigh w=0.5u l=200u
XCarm  arm_d     vss       cap_cmim w=10u l=10u                      ; 0.15 pF
XMarp  arm       arm_d     vdda    vdda sg13_hv_pmos w=2u   l=0.4u    ; threshold near vdda/2
XMarn  arm       arm_d     vss     vss  sg13_hv_nmos w=0.5u l=0.45u

* test plate pull-down
* tp_lo is held at a mirror level instead of vdda, so the core's 1u/1u plate
* switch sinks about 1 uA and the plate falls in about 0.5 us. A faster fall
* dips det beyond what the loop holds, and at a bias level the switch's own
* charge at turn-off is about an eighth of that at full gate drive.
* The source stays on and is steered into a dummy diode between test
* frames. Switched off, its drain swing kicked vbp by 0.7 mV, which the
* amplifier and both followers share.
XMtlu  tp_lo_u   vbp       vdda    vdda sg13_hv_pmos w=2u   l=2u   ; half a unit, 2.5 uA
XMtls  tp_lo     tp_lo_n   tp_lo_u vdda sg13_hv_pmos w=1u   l=0.4u
XMtlk  tp_lo_k   tp_lo_ls  tp_lo_u vdda sg13_hv_pmos w=1u   l=0.4u
XMtld  tp_lo     tp_lo     vss     vss  sg13_hv_nmos w=2.5u l=1u   ; 2.5:1 onto the 1u/1u plate switch
XMtlm  tp_lo_k   tp_lo_k   vss     vss  sg13_hv_nmos w=2.5u l=1u
XMtlr  tp_lo     tp_lo_n   vss     vss  sg13_hv_nmos w=1u   l=0.45u

* test plate return
* tp_hi rises through XRth onto XCth, so the plate follows its gate back to
* vref with at most about 3 uA instead of a 0.5 pC step onto det while only
* rst holds it. The fall stays fast, because the switch must be off before
* the window opens.
XMthp  tp_hi_r   tp_hi_n   vdda    vdda sg13_hv_pmos w=1u   l=0.4u
XRth   tp_hi_r   tp_hi     vss     rhigh w=0.5u l=400u               ; about 1.1 MOhm
XCth   tp_hi     vss       cap_cmim w=18.2u l=18.2u                  ; 0.5 pF, 0.55 us
XMthr  tp_hi     tp_hi_n   vss     vss  sg13_hv_nmos w=2u   l=0.45u

.ends channel_drivers
