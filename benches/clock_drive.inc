* ----------------------------------------------------------------------------
* clock_drive.inc
* Clock, reset and power-down pins of the sequencer
* ----------------------------------------------------------------------------

* 4 MHz with 2 ns edges, first rise at 10 ns. rst_n is released at 0.1 us,
* the reset state is entered and the bias filter shorted over the next nine
* rising edges, and the first whole frame starts on the rising edge at
* 2.51 us. pd stays low.
Vclk   clk_s   0 PULSE(0 {vddd} 10n 2n 2n 123n 250n)
Vrstn  rst_n_s 0 PWL(0 0 100n 0 102n {vddd})
Vpdpin pd_s    0 0
Rclk   clk_s   clk   50
Rrstn  rst_n_s rst_n 50
Rpdpin pd_s    pd    50
