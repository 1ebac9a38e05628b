* ----------------------------------------------------------------------------
* rssi_channel.spice
* RSSI channel top, analog path with switch drivers
* ----------------------------------------------------------------------------

* The blocks below are listed cells, whose schematics the simulator is given
* separately, so this file includes none of them.

.subckt rssi_channel vdda vddd vss det vref ibias out
+ az_l rst_l tp_hi_l tp_lo_l clamp_l clamp_z_l sample_l dsw_l short_l pre_l en_b_l en_c_l en_d_l

Xdrv   vdda vddd vss
+      az_l rst_l tp_hi_l tp_lo_l clamp_l clamp_z_l sample_l dsw_l short_l pre_l en_b_l en_c_l en_d_l
+      az rst tp_hi tp_lo clamp clamp_z sample sample_n dsw short pre en_b en_b_n en_c en_c_n en_d en_d_n
+      channel_drivers

* analog path
Xbias  ibias vbp vcp vcn vdda vss  bias_mirror
Xcore  det o vref amp_in az rst tp_hi tp_lo en_b en_b_n en_c en_c_n en_d en_d_n
+      dsw short pre vcn vcp vbp vdda vss  integrator_core
Xsh    o z clamp clamp_z sample sample_n vbp vdda vss  sample_hold
Xout   z out vbp vdda vss  output_buffer

.ends rssi_channel

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------

* One sg13g2 buffer and one level shifter for each phase, with the control
* wiring to the switches.
.subckt channel_drivers vdda vddd vss
+ az_l rst_l tp_hi_l tp_lo_l clamp_l clamp_z_l sample_l dsw_l short_l pre_l en_b_l en_c_l en_d_l
+ az rst tp_hi tp_lo clamp clamp_z sample sample_n dsw short pre en_b en_b_n en_c en_c_n en_d en_d_n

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

* sample delay
* The hold follows x with a lag of about 17 ns, so the sample opens about as
* much after its phase and the held value is o at the sequencer's edge.
XRsd   sample_a  sample_r  vss  rppd w=0.5u l=96u              ; 50 kOhm
XCsd   sample_r  vss       cap_cmim w=18.2u l=18.2u             ; 0.5 pF, with XRsd 17 ns to vddd/2
Xbsd   sample_b  sample_r  vddd vss  sg13g2_buf_1

Xlaz   az_b      az      az_n      vdda vddd vss  level_shifter
Xlrst  rst_b     rst     rst_n     vdda vddd vss  level_shifter
Xlthi  tp_hi_b   tp_hi   tp_hi_n   vdda vddd vss  level_shifter
Xltlo  tp_lo_b   tp_lo   tp_lo_n   vdda vddd vss  level_shifter
Xlcl   clamp_b   clamp   clamp_n   vdda vddd vss  level_shifter
Xlclz  clamp_z_b clamp_z clamp_z_n vdda vddd vss  level_shifter
Xlsam  sample_b  sample  sample_n  vdda vddd vss  level_shifter
Xldsw  dsw_b     dsw     dsw_n     vdda vddd vss  level_shifter
Xlsht  short_b   short   short_n   vdda vddd vss  level_shifter
Xlpre  pre_b     pre     pre_n     vdda vddd vss  level_shifter
Xlenb  en_b_b    en_b    en_b_n    vdda vddd vss  level_shifter
Xlenc  en_c_b    en_c    en_c_n    vdda vddd vss  level_shifter
Xlend  en_d_b    en_d    en_d_n    vdda vddd vss  level_shifter

* control wiring, about 100 um each
XWaz   az       vss  cparasitic c=10f
XWrst  rst      vss  cparasitic c=10f
XWdsw  dsw      vss  cparasitic c=10f
XWsht  short    vss  cparasitic c=10f
XWcl   clamp    vss  cparasitic c=10f
XWclz  clamp_z  vss  cparasitic c=10f
XWsam  sample   vss  cparasitic c=10f
XWsamn sample_n vss  cparasitic c=10f

.ends channel_drivers
