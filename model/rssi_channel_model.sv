// ----------------------------------------------------------------------------
// rssi_channel_model.sv
// Real-number model of the RSSI analog channel
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// Defaults are the model bench's fit at the typical corner, with the
// nominal bank.
module rssi_channel_model #(
  parameter real amp_gain        = 4453.0,    // V/V, open-loop DC gain
  parameter real units_a         = 2.0,       // MIM units, effective
  parameter real units_b         = 2.0,
  parameter real units_c         = 4.0,
  parameter real units_d         = 8.0,
  parameter real units_test      = 1.0,
  parameter real unit_cap        = 0.5e-12,   // F
  parameter real input_cap       = 1.5e-12,   // F, det and fb to ground
  parameter real vref            = 1.0,       // V
  parameter real dark_level      = 0.711,     // V at out
  parameter real path_gain       = 0.976,
  parameter real out_low         = 0.58,      // V
  parameter real out_high        = 2.48,      // V
  parameter real noise_electrons = 723.0,     // rms, input-referred
  parameter real trip_change     = 1.9,       // V of o above its window start
  parameter real trip_delay      = 30.0,      // ns, guard response
  parameter real arm_delay       = 40.0,      // ns, rst to the guard's clear
  parameter int  seed            = 1
) (
  input  real  photo_current,
  input  logic az, rst, tp_hi, tp_lo, clamp, clamp_z, sample, dsw, short, pre, en_b, en_c, en_d,
  output real  out,
  output logic over
);

  localparam real ELECTRON  = 1.602176634e-19;
  localparam real RAMP_STEP = 10.0;           // ns

  real    charge;         // C, taken from det since the window opened
  real    last_current;
  real    last_time;      // ns
  logic   window;
  logic   clamp_was;
  logic   tripped;
  integer noise_state;

  // --------------------------------------------------------------------------
  // Transfer
  // --------------------------------------------------------------------------

  function automatic real feedback_cap();
    return unit_cap * (units_a + (en_b === 1'b1 ? units_b : 0.0)
                               + (en_c === 1'b1 ? units_c : 0.0)
                               + (en_d === 1'b1 ? units_d : 0.0));
  endfunction

  // The finite gain leaves det moving against the feedback and input
  // capacitance, which takes a share of the charge from Cf.
  function automatic real level(input real window_charge);
    real cf, change;
    cf     = feedback_cap();
    change = window_charge / cf / (1.0 + (1.0 + input_cap / cf) / amp_gain);
    level  = dark_level + path_gain * change;
    if (level < out_low)  level = out_low;
    if (level > out_high) level = out_high;
  endfunction

  // Once o reaches its top the guard trips: it opens dsw, so the charge
  // stops at the trip, and it flags the frame.
  function automatic real top_charge();
    return trip_change * feedback_cap();
  endfunction

  function automatic real normal();
    return $dist_normal(noise_state, 0, 1000000) / 1.0e6;
  endfunction

  task automatic integrate_to_now();
    if (window && !tripped)
      charge = charge + last_current * ($realtime - last_time) * 1.0e-9;
    last_current = photo_current;
    last_time    = $realtime;
    check_trip();
  endtask

  task automatic check_trip();
    if (window && !tripped && charge >= top_charge()) begin
      charge  = top_charge();
      tripped = 1'b1;
      over    <= #(trip_delay) 1'b1;
    end
  endtask

  initial begin
    charge       = 0.0;
    last_current = 0.0;
    last_time    = 0.0;
    window       = 1'b0;
    clamp_was    = 1'b0;
    tripped      = 1'b0;
    over         = 1'b0;
    noise_state  = seed;
    out          = dark_level;
  end

  // --------------------------------------------------------------------------
  // Frame
  // --------------------------------------------------------------------------

  always @(photo_current)
    integrate_to_now();

  always @(clamp_z)
    if (clamp_z === 1'b1)
      out = dark_level;

  // The window opens only on a real fall of clamp, not on the unknown that
  // every phase leaves before the sequencer's reset.
  always @(clamp) begin
    if (clamp === 1'b0 && clamp_was === 1'b1) begin
      last_current = photo_current;
      last_time    = $realtime;
      charge       = 0.0;
      window       = 1'b1;
    end
    clamp_was = clamp;
  end

  always @(posedge tp_lo)
    if (window && !tripped) begin
      charge = charge + units_test * unit_cap * vref;
      check_trip();
    end

  // The latch is cleared once the reference switch conducts.
  always @(posedge rst) begin
    #(arm_delay);
    if (rst === 1'b1) begin
      tripped = 1'b0;
      over    = 1'b0;
    end
  end

  always @(negedge sample)
    if (window) begin
      integrate_to_now();
      charge = charge + noise_electrons * ELECTRON * normal();
      window = 1'b0;
      out    = level(charge);
    end

  // out follows the integration through the window
  always begin
    wait (window === 1'b1);
    #(RAMP_STEP);
    if (window === 1'b1) begin
      integrate_to_now();
      out = level(charge);
    end
  end

endmodule
