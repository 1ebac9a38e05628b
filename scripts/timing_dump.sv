// ----------------------------------------------------------------------------
// timing_dump.sv
// Phase levels of the sequencer, one line a half cycle
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module timing_dump;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [1:0] range = 2'd0;
  logic test_en = 1'b1;
  logic pd = 1'b0;
  logic over = 1'b0;
  logic az, rst, tp_hi, tp_lo, clamp, clamp_z, sample, dsw, short, pre;
  logic en_b, en_c, en_d, valid, overrange, sleep, wake;

  rssi_sequencer dut (.*);

  always #62.5 clk = ~clk;

  // One frame after the first valid one, from its first rising edge. The
  // short begins at half cycle 28, so four edges later a frame begins. Each
  // line is sampled 10 ns after an edge and shows the half cycle just begun.
  initial begin
    #300 rst_n = 1'b1;
    @(negedge valid);
    @(posedge short);
    repeat (4) @(clk);
    $display("half az rst tp_hi tp_lo clamp clamp_z sample dsw short pre valid");
    for (int half = 0; half < 32; half++) begin
      #10 $display("%0d %b %b %b %b %b %b %b %b %b %b %b",
                   half, az, rst, tp_hi, tp_lo, clamp, clamp_z, sample, dsw, short, pre, valid);
      @(clk);
    end
    $finish;
  end

endmodule
