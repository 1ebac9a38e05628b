* ----------------------------------------------------------------------------
* sequencer_drive.inc
* Sequencer RTL in d_cosim, bridged at vddd
* ----------------------------------------------------------------------------

* The bench drives clk (4 MHz), rst_n, range1, range0, test_en and pd between
* 0 and {vddd}, each through its own source resistance and with real edges,
* and the channel drives over. build/rtl/rssi_sequencer.vvp must exist
* beforehand (make rtl). Every phase comes out on a *_l node at {vddd}, ready
* for its sg13g2_buf_1 and level_shifter. valid and overrange stay in the
* vddd domain.

* pins to logic
* One threshold at vddd/2 and no unknown band: a clock edge passing through X
* counts twice in Icarus (0 to X and X to 1 are both rising edges).
aseq_pins [clk rst_n range1 range0 test_en pd over]
+         [seq_clk seq_rst_n seq_range1 seq_range0 seq_test_en seq_pd seq_over] seq_pins
.model seq_pins adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p

* sequencer
* The first node of each list is the most significant bit of the wrapper's
* vector. The delay stands for clock to output of the synthesised flops.
aseq [seq_clk seq_rst_n seq_range1 seq_range0 seq_test_en seq_pd seq_over]
+    [seq_az seq_rst seq_tp_hi seq_tp_lo seq_clamp seq_clamp_z seq_sample
+     seq_dsw seq_short seq_pre seq_en_b seq_en_c seq_en_d seq_valid
+     seq_overrange seq_sleep seq_wake] null seq_rtl
.model seq_rtl d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/rtl/rssi_sequencer.vvp"]

* logic to phases
* The phases that the reset state asserts arrive inverted from the wrapper
* and are inverted back here, so that the operating point, taken before the
* logic has run, finds the channel in its reset state.
aseq_inv_az     seq_az     seq_az_p     seq_inverter
aseq_inv_rst    seq_rst    seq_rst_p    seq_inverter
aseq_inv_tp_hi  seq_tp_hi  seq_tp_hi_p  seq_inverter
aseq_inv_clamp  seq_clamp  seq_clamp_p  seq_inverter
aseq_inv_sample seq_sample seq_sample_p seq_inverter
aseq_inv_pre    seq_pre    seq_pre_p    seq_inverter
.model seq_inverter d_inverter rise_delay=1p fall_delay=1p
aseq_phases [seq_az_p seq_rst_p seq_tp_hi_p seq_tp_lo seq_clamp_p seq_clamp_z seq_sample_p
+            seq_dsw seq_short seq_pre_p seq_en_b seq_en_c seq_en_d seq_valid
+            seq_overrange seq_sleep seq_wake]
+           [az_l rst_l tp_hi_l tp_lo_l clamp_l clamp_z_l sample_l
+            dsw_l short_l pre_l en_b_l en_c_l en_d_l valid
+            overrange sleep_l wake_l] seq_phases
.model seq_phases dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=1n t_fall=1n
