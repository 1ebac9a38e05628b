stability: loop gain in the reset states and in integration
* ----------------------------------------------------------------------------
* stability.sp
* Loop gain of the integrator in reset and integration
* ----------------------------------------------------------------------------

* The loop is opened at the input transistor's gate with a Tian probe
* (series voltage and shunt current injection), so both sides keep their
* real loads. The core's own netlist has no such break, so its network
* around the amplifier is repeated here with the same devices and sizes, as
* schematic, with the bottom-plate and wire loads that extraction of the
* drawn core gives (about 12 fF a unit).
* Each state of the frame in which the amplifier is in a loop gets its own
* run: integration with x floating and with x clamped, and four reset states
* that differ in what holds fb and whether x is clamped.

.param range_index = 0
.param vddd = 1.2
.param mode = 0

* switch levels of each mode, in the order integrate, end of reset, short,
* recharge with x floating, recharge with x clamped, integrate with x clamped
.param az_on    = {mode >= 1 && mode <= 4}
.param rst_on   = {mode >= 1 && mode <= 4}
.param dsw_on   = {mode <= 1 || mode == 5}
.param short_on = {mode == 2}
.param pre_on   = {mode == 3 || mode == 4}
.param clamp_on = {mode == 1 || mode == 4 || mode == 5}
.param sample_on = {mode <= 1 || mode == 5}

.include bench_env.inc
.include ../cells/ctia_amp.spice
.include ../cells/feedback_bank.spice

* switch controls at vdda level
Vaz    az      0 {vdd * az_on}
Vazd   az_d    0 {vdd * (1 - az_on)}
Vrst   rst_g   0 {vdd * rst_on}
Vdsw   dsw_g   0 {vdd * dsw_on}
Vsht   short_g 0 {vdd * short_on}
Vpre   pre     0 {vdd * pre_on}
Vthi   tp_hi_g 0 {vdd * rst_on}
Vtlo   tp_lo   0 0
Vcl    clamp   0 {vdd * clamp_on}
Vclz   clamp_z 0 {vdd * rst_on * dsw_on}
Vsam   sample  0 {vdd * sample_on}
Vsamn  sample_n 0 {vdd * (1 - sample_on)}
Venb   en_b    0 {vdd * (range_index >= 1)}
Venbn  en_b_n  0 {vdd * (range_index < 1)}
Venc   en_c    0 {vdd * (range_index >= 2)}
Vencn  en_c_n  0 {vdd * (range_index < 2)}
Vend   en_d    0 {vdd * (range_index >= 3)}
Vendn  en_d_n  0 {vdd * (range_index < 3)}

* bias and amplifier, probe at its gate
Xbias  ibias vbp vcp vcn 0 vdda 0 vdda vdda 0  bias_mirror
Xamp   ga o vcn vcp vbp vdda 0   ctia_amp
Vprobe ga gnet DC 0 AC 0
Iprobe 0 gnet DC 0 AC 0

* network around the amplifier, as in the core
Xbank  o fb vref en_b en_b_n en_c en_c_n en_d en_d_n vdda 0  feedback_bank
XPo    o    0   cparasitic c={12f * 2 * pow(2, range_index)}
XCc1   gnet fb  cap_cmim w=18.2u l=18.2u
XCc2   gnet fb  cap_cmim w=18.2u l=18.2u
XCc3   gnet fb  cap_cmim w=18.2u l=18.2u
XCc4   gnet fb  cap_cmim w=18.2u l=18.2u
XCc5   gnet fb  cap_cmim w=18.2u l=18.2u
XCc6   gnet fb  cap_cmim w=18.2u l=18.2u
XCc7   gnet fb  cap_cmim w=18.2u l=18.2u
XCc8   gnet fb  cap_cmim w=18.2u l=18.2u
XPc    fb   0   cparasitic c=200f
XCt    det  tp  cap_cmim w=18.2u l=18.2u
XPt    tp   0   cparasitic c=25f
XMaz   gnet az   o    0 sg13_hv_nmos w=2u l=0.45u
XMazg  gnet az_d gnet 0 sg13_hv_nmos w=1u l=0.45u
XMazo  o    az_d o    0 sg13_hv_nmos w=1u l=0.45u
XMrst  det  rst_g   vref 0 sg13_hv_nmos w=20u l=0.45u ng=2
XMdsw  det  dsw_g   fb   0 sg13_hv_nmos w=20u l=0.45u ng=2
XMsh   fb   short_g o    0 sg13_hv_nmos w=10u l=0.45u
XMpre  fb   pre     vref 0 sg13_hv_nmos w=1u  l=4u
XMthi  tp   tp_hi_g vref 0 sg13_hv_nmos w=1u  l=0.45u
XMtlo  tp   tp_lo   0    0 sg13_hv_nmos w=1u  l=1u
XWg    gnet 0 cparasitic c=10f
XWfb   fb   0 cparasitic c=20f
XWtp   tp   0 cparasitic c=5f
XWdet  det  0 cparasitic c=15f

* In integration the gate and det have no DC path; these hold the operating
* point of the end of reset and are open above a few hertz.
Lgate  gnet o    1g
Ldet   det  vref 1g

* next stage
Xsh    o z clamp clamp_z sample sample_n 0 vbp vdda 0  sample_hold
Xout   z out vbp vdda 0  output_buffer
.nodeset v(z)=0 v(xsh.x)=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
set index = 0
foreach name integrate reset_end reset_short reset_recharge reset_clamped integrate_clamped
  alterparam mode = $index
  reset
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1k 10g
  let vx = v(gnet)
  let iv = -i(vprobe)
  wrdata {$name}_voltage.txt vx iv
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1k 10g
  let vx = v(gnet)
  let iv = -i(vprobe)
  wrdata {$name}_current.txt vx iv
  let next = $index + 1
  set index = "$&next"
end
.endc
