level_shift: every switch-line shifter of the channel, both edges
* ----------------------------------------------------------------------------
* level_shift.sp
* Level-shifter delays in the whole channel
* ----------------------------------------------------------------------------

* Each shifter is driven by its own sg13g2_buf_1 and loads its own switch
* line, as placed in channel_drivers. Range 3 and test frames are requested
* from the start and both are dropped during frame 1, so the range lines rise
* at the take of frame 0 (6.135 us) and fall at the take of frame 1
* (10.135 us), and tp_lo pulses once in frame 1. The run stops after the clamp
* edge that follows the second take. The post script pairs every driver edge
* with the flip of out and out_n.

.param vddd = 1.2
.param drop = 6.75u

.include bench_env.inc
.include clock_drive.inc
.include sequencer_drive.inc
.include ../cells/rssi_channel.spice

* range 3 and test frames, dropped during frame 1
Vr1    range1_s  0 PWL(0 {vddd} {drop} {vddd} {drop + 2n} 0)
Vr0    range0_s  0 PWL(0 {vddd} {drop} {vddd} {drop + 2n} 0)
Vten   test_en_s 0 PWL(0 {vddd} {drop} {vddd} {drop + 2n} 0)
Rr1    range1_s  range1  50
Rr0    range0_s  range0  50
Rten   test_en_s test_en 50

* dark
Ipd    det 0 0

Xdut   vdda vddd 0 det vref ibias out over
+      az_l rst_l tp_hi_l tp_lo_l clamp_l clamp_z_l sample_l dsw_l short_l pre_l en_b_l en_c_l en_d_l sleep_l wake_l
+      rssi_channel

.nodeset v(xdut.xsh.h)=0.6 v(xdut.xsh.hs)=0.6 v(xdut.z)=0

.control
tran 0.5n 10.45u

* driver, out and out_n of every switch line
* out_n of sample and of the range lines leaves channel_drivers and so
* carries the channel's net name. Every other out_n is internal to it.
set internal = ( az rst tp_hi tp_lo clamp clamp_z dsw short pre )
set wired = ( sample en_b en_c en_d )
set columns = ( vdda vddd )
foreach line $internal
  let driver_{$line} = v(xdut.xdrv.{$line}_b)
  let shifted_{$line} = v(xdut.{$line})
  let complement_{$line} = v(xdut.xdrv.{$line}_n)
  set columns = ( $columns driver_{$line} shifted_{$line} complement_{$line} )
end
foreach line $wired
  let driver_{$line} = v(xdut.xdrv.{$line}_b)
  let shifted_{$line} = v(xdut.{$line})
  let complement_{$line} = v(xdut.{$line}_n)
  set columns = ( $columns driver_{$line} shifted_{$line} complement_{$line} )
end
set wr_singlescale
set wr_vecnames
wrdata levels.txt $columns
.endc
