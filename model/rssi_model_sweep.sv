// ----------------------------------------------------------------------------
// rssi_model_sweep.sv
// Sequencer and channel model, one current a frame
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module rssi_model_sweep #(
  parameter real amp_gain        = 4453.0,
  parameter real units_a         = 2.0,
  parameter real units_b         = 2.0,
  parameter real units_c         = 4.0,
  parameter real units_d         = 8.0,
  parameter real units_test      = 1.0,
  parameter real unit_cap        = 0.5e-12,
  parameter real input_cap       = 1.5e-12,
  parameter real vref            = 1.0,
  parameter real dark_level      = 0.711,
  parameter real path_gain       = 0.976,
  parameter real out_low         = 0.58,
  parameter real out_high        = 2.48,
  parameter real noise_electrons = 723.0,
  parameter int  seed            = 1,
  parameter int  range_index     = 0
);

  logic       clk, rst_n;
  logic [1:0] range;
  logic       az, rst, tp_hi, tp_lo, clamp, clamp_z, sample, dsw, short, pre, en_b, en_c, en_d, valid;
  logic       over, overrange, sleep, wake;
  real        photo_current, out, current;
  integer     file, count;
  string      path;

  rssi_sequencer sequencer (
    .clk, .rst_n, .range, .test_en(1'b0),
    .pd(1'b0), .over,
    .az, .rst, .tp_hi, .tp_lo, .clamp, .clamp_z, .sample, .dsw, .short, .pre,
    .en_b, .en_c, .en_d, .valid, .overrange, .sleep, .wake
  );

  rssi_channel_model #(
    .amp_gain(amp_gain), .units_a(units_a), .units_b(units_b), .units_c(units_c),
    .units_d(units_d), .units_test(units_test), .unit_cap(unit_cap), .input_cap(input_cap),
    .vref(vref), .dark_level(dark_level), .path_gain(path_gain), .out_low(out_low),
    .out_high(out_high), .noise_electrons(noise_electrons), .seed(seed)
  ) channel (
    .photo_current, .az, .rst, .tp_hi, .tp_lo, .clamp, .clamp_z, .sample, .dsw, .short, .pre,
    .en_b, .en_c, .en_d, .out, .over
  );

  initial begin
    clk = 1'b0;
    #10;
    forever #125 clk = ~clk;
  end

  // The currents file holds one current a line, in amperes. Each current is
  // set before its window opens, and its frame is read where valid falls.
  initial begin
    if (!$value$plusargs("currents=%s", path)) begin
      $display("Error: no +currents=FILE");
      $fatal(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("Error: %s can't be read", path);
      $fatal(1);
    end

    rst_n         = 1'b0;
    range         = range_index[1:0];
    photo_current = 0.0;
    #100 rst_n = 1'b1;

    @(negedge sample);
    count = 0;
    while ($fscanf(file, "%f\n", current) == 1) begin
      photo_current = current;
      @(negedge valid);
      $display("held %0d %.9e %.9f", count, current, out);
      count = count + 1;
    end
    $fclose(file);
    $display("frames = %0d", count);
    $finish;
  end

  // at most 2500 frames
  initial begin
    #10_000_000;
    $display("Error: the sweep did not end within 10 ms");
    $fatal(1);
  end

endmodule
