// ----------------------------------------------------------------------------
// sequencer_reset.sv
// Reset test of the sequencer for unknown outputs
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module sequencer_reset;

  localparam longint HALF  = 125_000;
  localparam longint FRAME = 32 * HALF;

  logic       clk;
  logic       rst_n;
  logic [1:0] range;
  logic       test_en;
  logic       pd;
  logic       over;

  logic az, rst, tp_hi, tp_lo, clamp, clamp_z, sample, dsw, short, pre;
  logic en_b, en_c, en_d, valid, overrange, sleep, wake;

  rssi_sequencer sequencer (
    .clk (clk), .rst_n (rst_n), .range (range), .test_en (test_en), .pd (pd), .over (over),
    .az (az), .rst (rst), .tp_hi (tp_hi), .tp_lo (tp_lo), .clamp (clamp),
    .clamp_z (clamp_z), .sample (sample), .dsw (dsw), .short (short), .pre (pre),
    .en_b (en_b), .en_c (en_c), .en_d (en_d), .valid (valid),
    .overrange (overrange), .sleep (sleep), .wake (wake)
  );

  localparam int OUTPUTS = 17;

  logic [OUTPUTS-1:0] outputs;
  string              label [OUTPUTS] = '{"az", "rst", "tp_hi", "tp_lo", "clamp", "clamp_z",
                                          "sample", "dsw", "short", "pre", "valid",
                                          "en_b", "en_c", "en_d", "overrange", "sleep", "wake"};

  assign outputs = {wake, sleep, overrange, en_d, en_c, en_b, valid, pre, short, dsw, sample,
                    clamp_z, clamp, tp_lo, tp_hi, rst, az};

  // --------------------------------------------------------------------------
  // Output check
  // --------------------------------------------------------------------------

  // Outputs are judged 1 ps after every clock edge, and on a timer of half a
  // cycle while the clock itself is unknown, from the first assertion of the
  // reset to the end of the run.
  localparam int REPORTED = 20;

  bit judging   = 1'b0;
  bit clock_off = 1'b1;
  int unknown   = 0;
  int samples   = 0;

  task automatic judge();
    if (!judging)
      return;
    samples++;
    for (int index = 0; index < OUTPUTS; index++)
      if ($isunknown(outputs[index])) begin
        unknown++;
        if (unknown <= REPORTED)
          $display("UNKNOWN %0.3f us: %s is %b", $realtime / 1.0e6, label[index], outputs[index]);
      end
  endtask

  always @(clk) begin
    #1;
    judge();
  end

  always begin
    #(HALF);
    if (clock_off)
      judge();
  end

  // --------------------------------------------------------------------------
  // Inputs
  // --------------------------------------------------------------------------

  localparam longint REQUEST_STEP = 37_000;

  bit running_clock = 1'b0;
  bit scramble      = 1'b0;
  bit unknown_pins  = 1'b1;
  int pin_seed      = 7;

  always begin
    wait (running_clock);
    #(HALF) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
  end

  // Range, test and guard pins: unknown, or a new random value every 37 ns,
  // which is asynchronous to the clock. pd is driven by the sequence below.
  always begin
    #(REQUEST_STEP);
    if (unknown_pins) begin
      range   = 2'bxx;
      test_en = 1'bx;
      over    = 1'bx;
    end else if (scramble) begin
      range   = $random(pin_seed);
      test_en = $random(pin_seed);
      over    = $random(pin_seed);
    end
  end

  task automatic stop_clock_unknown();
    running_clock = 1'b0;
    clock_off     = 1'b1;
    @(clk);
    clk = 1'bx;
  endtask

  task automatic start_clock();
    clk           = 1'b0;
    running_clock = 1'b1;
    clock_off     = 1'b0;
  endtask

  task automatic await_rise(input longint shift);
    @(posedge clk);
    if (shift >= 0)
      #(shift);
    else
      #(2 * HALF + shift);
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    // pd is driven with rst_n: the bias's state follows it through a reset
    clk     = 1'bx;
    rst_n   = 1'bx;
    pd      = 1'b0;
    range   = 2'bxx;
    test_en = 1'bx;
    over    = 1'bx;

    // Power-up: every input but pd unknown, then the reset with the clock
    // unknown
    #(20_000);
    rst_n   = 1'b0;
    judging = 1'b1;
    #(600_000);
    start_clock();
    #(900_000);
    unknown_pins = 1'b0;
    scramble     = 1'b1;
    #(1_510_000);
    rst_n = 1'b1;
    #(10 * FRAME);

    // Power-down during a run, released with the guard's pin unknown
    await_rise(1_234_000);
    pd = 1'b1;
    #(3_000_000);
    unknown_pins = 1'b1;
    #(1_000_000);
    unknown_pins = 1'b0;
    pd = 1'b0;
    #(8 * FRAME);

    // Power-down with the clock stopped unknown, then reset and power-down
    // released together
    await_rise(300_000);
    pd = 1'b1;
    stop_clock_unknown();
    #(2_000_000);
    rst_n = 1'b0;
    #(1_000_000);
    start_clock();
    #(2_000_000);
    await_rise(-1);
    rst_n = 1'b1;
    pd    = 1'b0;
    #(8 * FRAME);

    // Reset during a run, released 1 ps after a rising edge
    await_rise(83_000);
    rst_n        = 1'b0;
    unknown_pins = 1'b1;
    #(1_300_000);
    unknown_pins = 1'b0;
    await_rise(1);
    rst_n = 1'b1;
    #(3 * FRAME);

    // Reset with the clock stopped unknown, released 1 ps before a rising edge
    await_rise(700_000);
    rst_n        = 1'b0;
    unknown_pins = 1'b1;
    stop_clock_unknown();
    #(2_000_000);
    start_clock();
    #(1_000_000);
    unknown_pins = 1'b0;
    await_rise(-1);
    rst_n = 1'b1;
    #(3 * FRAME);

    // Reset released on a falling edge, and a 3 ns reset pulse
    await_rise(0);
    rst_n = 1'b0;
    #(2_000_000);
    @(negedge clk);
    rst_n = 1'b1;
    #(2 * FRAME + 1_234_000);
    rst_n = 1'b0;
    #(3_000);
    rst_n = 1'b1;
    #(3 * FRAME);

    $display("%0d samples", samples);
    if (samples < 300) begin
      $display("too few samples");
      unknown++;
    end
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
