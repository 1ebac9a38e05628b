// ----------------------------------------------------------------------------
// rssi_model_top.sv
// Sequencer and channel model, one full-scale frame
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module rssi_model_top #(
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
  parameter real trip_change     = 1.9,
  parameter int  seed            = 1,
  parameter real full_scale      = 0.75e-6,   // A
  parameter int  range_index     = 0,
  parameter int  test_mode       = 0
);

  logic       clk, rst_n, test_en;
  logic [1:0] range;
  logic       az, rst, tp_hi, tp_lo, clamp, clamp_z, sample, dsw, short, pre, en_b, en_c, en_d, valid;
  logic       over, overrange, sleep, wake;
  real        photo_current, out;
  real        window_open, window_close;
  logic       overrange_seen;

  rssi_sequencer sequencer (
    .clk, .rst_n, .range, .test_en,
    .pd(1'b0), .over,
    .az, .rst, .tp_hi, .tp_lo, .clamp, .clamp_z, .sample, .dsw, .short, .pre,
    .en_b, .en_c, .en_d, .valid, .overrange, .sleep, .wake
  );

  rssi_channel_model #(
    .amp_gain(amp_gain), .units_a(units_a), .units_b(units_b), .units_c(units_c),
    .units_d(units_d), .units_test(units_test), .unit_cap(unit_cap), .input_cap(input_cap),
    .vref(vref), .dark_level(dark_level), .path_gain(path_gain), .out_low(out_low),
    .out_high(out_high), .noise_electrons(noise_electrons), .trip_change(trip_change),
    .seed(seed)
  ) channel (
    .photo_current, .az, .rst, .tp_hi, .tp_lo, .clamp, .clamp_z, .sample, .dsw, .short, .pre,
    .en_b, .en_c, .en_d, .out, .over
  );

  // 4 MHz, first rise at 10 ns, reset released at 100 ns, as the channel bench
  initial begin
    clk = 1'b0;
    #10;
    forever #125 clk = ~clk;
  end

  // Frame 0 is dark and frame 1 at full scale. out holds from the sample's
  // fall until clamp_z closes, so its value where valid falls is the one
  // that the transistor run reads 2 ns earlier.
  initial begin
    rst_n         = 1'b0;
    range         = range_index[1:0];
    test_en       = test_mode[0];
    photo_current = 0.0;
    #100 rst_n = 1'b1;

    @(posedge dsw);
    @(negedge clamp);
    @(negedge sample);
    photo_current = full_scale;
    @(negedge clamp);
    window_open = $realtime;
    @(negedge sample);
    window_close = $realtime;
    @(posedge valid);
    #1 overrange_seen = overrange;
    @(negedge valid);
    $display("window_ns = %.3f", window_close - window_open);
    $display("read_ns = %.3f", $realtime);
    $display("out_full = %.6f", out);
    $display("overrange = %0d", overrange_seen);
    $finish;
  end

  initial begin
    #20000;
    $display("Error: no valid frame within 20 us");
    $fatal(1);
  end

endmodule
