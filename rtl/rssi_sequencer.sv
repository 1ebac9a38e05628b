// ----------------------------------------------------------------------------
// rssi_sequencer.sv
// Frame sequencer of the RSSI integrator channel
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module rssi_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] range,
  input  logic       test_en,
  output logic       az,
  output logic       rst,
  output logic       tp_hi,
  output logic       tp_lo,
  output logic       clamp,
  output logic       clamp_z,
  output logic       sample,
  output logic       dsw,
  output logic       short,
  output logic       pre,
  output logic       en_b,
  output logic       en_c,
  output logic       en_d,
  output logic       valid
);

  // --------------------------------------------------------------------------
  // Phase table, in half cycles of the frame
  // --------------------------------------------------------------------------

  // A phase is asserted from its start up to, not including, its stop, and
  // wraps into the next frame when the stop is the smaller. Even half cycles
  // begin on rising clock edges, odd ones on falling edges.
  localparam int PHASES = 11;

  typedef enum int {
    AZ, RST, TP_HI, TP_LO, CLAMP, CLAMP_Z, SAMPLE, DSW, SHORT, PRE, VALID
  } phase_t;

  function automatic logic in_phase(input logic [4:0] half, input int start, input int stop);
    if (start < stop)
      return (half >= start) && (half < stop);
    else
      return (half >= start) || (half < stop);
  endfunction

  function automatic logic [PHASES-1:0] schedule(input logic [4:0] half);
    schedule[AZ]      = in_phase(half, 28, 7);
    schedule[RST]     = in_phase(half, 27, 8);
    schedule[TP_HI]   = in_phase(half, 28, 8);
    schedule[TP_LO]   = in_phase(half, 14, 24);
    schedule[CLAMP]   = in_phase(half, 30, 10);
    schedule[CLAMP_Z] = in_phase(half, 5,  9);
    schedule[SAMPLE]  = in_phase(half, 6,  26);
    schedule[DSW]     = in_phase(half, 6,  27);
    schedule[SHORT]   = in_phase(half, 28, 29);
    schedule[PRE]     = in_phase(half, 29, 5);
    schedule[VALID]   = in_phase(half, 27, 4);
  endfunction

  // Range and test requests are taken at the edge that ends the short, when
  // fb, o and every selected plate sit at Veq.
  localparam int TAKE_HALF   = 29;
  localparam int SAMPLE_HALF = 26;

  // The reset state is the end of a frame, with the hold tracking so that
  // the first frame starts from a settled hold.
  localparam logic [PHASES-1:0] RESET_STATE =
    (1 << AZ) | (1 << RST) | (1 << TP_HI) | (1 << CLAMP) | (1 << SAMPLE) | (1 << PRE);

  // --------------------------------------------------------------------------
  // Reset synchroniser
  // --------------------------------------------------------------------------

  logic [1:0] reset_pipe;
  logic       sync_rst_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign sync_rst_n = reset_pipe[1];

  // --------------------------------------------------------------------------
  // Cycle counter
  // --------------------------------------------------------------------------

  // The counter rests at 15 in reset, so the first rising edge after the
  // release begins half cycle 0 of the first whole frame.
  logic [3:0] cycle;
  logic [3:0] cycle_next;
  logic [4:0] half_rise;
  logic [4:0] half_fall;

  assign cycle_next = cycle + 4'd1;
  assign half_rise  = {cycle_next, 1'b0};
  assign half_fall  = {cycle, 1'b1};

  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) cycle <= 4'd15;
    else             cycle <= cycle_next;

  // --------------------------------------------------------------------------
  // Range and test synchronisers
  // --------------------------------------------------------------------------

  // Three stages: two to resolve metastability, one more to compare the last
  // two synchronised samples. A request is taken only when they agree, so a
  // skewed change of the two range bits never selects a range in between.
  logic [2:0] request_meta;
  logic [2:0] request_sync;
  logic [2:0] request_last;
  logic       range_stable;
  logic       test_stable;

  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) begin
      request_meta <= 3'b000;
      request_sync <= 3'b000;
      request_last <= 3'b000;
    end else begin
      request_meta <= {range, test_en};
      request_sync <= request_meta;
      request_last <= request_sync;
    end

  assign range_stable = request_sync[2:1] == request_last[2:1];
  assign test_stable  = request_sync[0]   == request_last[0];

  // --------------------------------------------------------------------------
  // Frame state
  // --------------------------------------------------------------------------

  // valid stays low until a window has been sampled on the range and mode
  // that the pins asked for: taken sets armed, and the next sample opening
  // then sets primed.
  logic test_frame, armed, primed;

  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n)                            primed <= 1'b0;
    else if (armed && half_rise == SAMPLE_HALF) primed <= 1'b1;

  always_ff @(negedge clk or negedge sync_rst_n)
    if (!sync_rst_n) begin
      armed      <= 1'b0;
      test_frame <= 1'b0;
      en_b       <= 1'b0;
      en_c       <= 1'b0;
      en_d       <= 1'b0;
    end else if (half_fall == TAKE_HALF) begin
      armed <= 1'b1;
      if (test_stable)
        test_frame <= request_sync[0];
      if (range_stable) begin
        en_b <= request_sync[2:1] != 2'd0;
        en_c <= request_sync[2];
        en_d <= request_sync[2:1] == 2'd3;
      end
    end

  function automatic logic [PHASES-1:0] target(input logic [4:0] half, input logic test, input logic ready);
    target = schedule(half);
    target[TP_LO] = target[TP_LO] & test;
    target[VALID] = target[VALID] & ready;
  endfunction

  // --------------------------------------------------------------------------
  // Phase registers
  // --------------------------------------------------------------------------

  // Each phase is the XOR of a rising-edge and a falling-edge register. Each
  // register stores the wanted level XOR the other's present value, so the
  // output changes on either edge, and only one input of the XOR moves at a
  // time, which leaves no glitch.
  logic [PHASES-1:0] on_rise, on_fall, phases;

  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) on_rise <= RESET_STATE;
    else             on_rise <= target(half_rise, test_frame, primed) ^ on_fall;

  always_ff @(negedge clk or negedge sync_rst_n)
    if (!sync_rst_n) on_fall <= '0;
    else             on_fall <= target(half_fall, test_frame, primed) ^ on_rise;

  assign phases = on_rise ^ on_fall;

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------

  assign az      = phases[AZ];
  assign rst     = phases[RST];
  assign tp_hi   = phases[TP_HI];
  assign tp_lo   = phases[TP_LO];
  assign clamp   = phases[CLAMP];
  assign clamp_z = phases[CLAMP_Z];
  assign sample  = phases[SAMPLE];
  assign dsw     = phases[DSW];
  assign short   = phases[SHORT];
  assign pre     = phases[PRE];
  assign valid   = phases[VALID];

endmodule
