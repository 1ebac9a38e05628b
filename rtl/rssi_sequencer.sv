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
  input  logic       pd,
  input  logic       over,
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
  output logic       valid,
  output logic       overrange,
  output logic       sleep,
  output logic       wake
);

  // --------------------------------------------------------------------------
  // Phase table, in half cycles of the frame
  // --------------------------------------------------------------------------

  // A phase is asserted from its start up to, not including, its stop, and
  // wraps into the next frame when the stop is the smaller. Even half cycles
  // begin on rising clock edges, odd ones on falling edges.
  localparam int PHASES = 12;

  typedef enum int {
    AZ, RST, TP_HI, TP_LO, CLAMP, CLAMP_Z, SAMPLE, DSW, SHORT, PRE, VALID, OVERRANGE
  } phase_t;

  function automatic logic in_phase(input logic [4:0] half, input int start, input int stop);
    if (start < stop)
      return (half >= start) && (half < stop);
    else
      return (half >= start) || (half < stop);
  endfunction

  function automatic logic [PHASES-1:0] schedule(input logic [4:0] half);
    schedule            = '0;
    schedule[AZ]        = in_phase(half, 28, 7);
    schedule[RST]       = in_phase(half, 27, 8);
    schedule[TP_HI]     = in_phase(half, 28, 8);
    schedule[TP_LO]     = in_phase(half, 14, 27);
    schedule[CLAMP]     = in_phase(half, 30, 10);
    schedule[CLAMP_Z]   = in_phase(half, 5,  9);
    schedule[SAMPLE]    = in_phase(half, 6,  26);
    schedule[DSW]       = in_phase(half, 6,  27);
    schedule[SHORT]     = in_phase(half, 28, 29);
    schedule[PRE]       = in_phase(half, 29, 5);
    schedule[VALID]     = in_phase(half, 27, 4);
    schedule[OVERRANGE] = schedule[VALID];
  endfunction

  // Range and test requests are taken at the edge that ends the short, when
  // fb, o and every selected plate sit at Veq. The guard's flag is taken on
  // the rising edge that ends the window, before the reference switch clears
  // the guard's latch, and shows from the next edge with valid.
  localparam int TAKE_HALF   = 29;
  localparam int SAMPLE_HALF = 26;
  localparam int OVER_HALF   = 26;

  // The frame registers rest in the reset state that the entry sequence
  // below ends in, with the hold tracking so that the first frame starts
  // from a settled hold.
  localparam logic [PHASES-1:0] RESET_STATE =
    (1 << AZ) | (1 << RST) | (1 << TP_HI) | (1 << CLAMP) | (1 << CLAMP_Z) | (1 << SAMPLE) | (1 << PRE);

  // --------------------------------------------------------------------------
  // Hold: reset and power-down
  // --------------------------------------------------------------------------

  // rst_n low or pd high holds the channel. The hold takes effect at once:
  // rst is asserted and every other switch opens, dsw among them, because
  // dsw lets go of det 40 to 70 ns after its control falls and rst conducts
  // some 30 ns after its own. The auto-zero, the short, the x clamp and the
  // test plate's return wait for two rising edges, and the built order
  // follows: az with short and the x clamp, then pre, then the z clamp,
  // then the hold tracking. The x clamp has no series resistor, so the
  // slew-limited fall of o under az moves x by only a tenth of a volt, and
  // closing it with az keeps x from going below vss. Closed at once inside a
  // window, it pulled x, and through Cls o and det, down by hundreds of mV.
  //
  // pd turns the bias off on its sixth rising edge, once rst holds det, and
  // keeps it off through a reset. Every release, from a reset, a power-down
  // or a power-up, first shorts the bias filter (wake) and stays held until
  // the bias lines have settled, because the lines start from vdda after a
  // power-down or a power-up.
  localparam int SLEEP_EDGES  = 6;    // rising edges of pd before the bias is off
  localparam int WAKE_EDGES   = 8;    // rising edges of filter short after a release
  localparam int SETTLE_EDGES = 8;    // rising edges from a release to the first frame

  logic       hold_request;
  logic       holding;
  logic       entry_clear_n;
  logic [1:0] release_pipe;
  logic [4:0] entry;
  logic [3:0] woken;
  logic [2:0] drowsy;

  assign hold_request = !rst_n || pd;

  // Entry steps, a thermometer code counted while held. rst_n low keeps it
  // at its start, so after a reset the steps run from the release, and its
  // flops are known at power-up even with no clock.
  assign entry_clear_n = rst_n && holding;

  always_ff @(posedge clk or negedge entry_clear_n)
    if (!entry_clear_n) entry <= '0;
    else                entry <= {entry[3:0], 1'b1};

  always_ff @(posedge clk or posedge hold_request)
    if (hold_request) release_pipe <= 2'b00;
    else              release_pipe <= {release_pipe[0], 1'b1};

  always_ff @(posedge clk or posedge hold_request)
    if (hold_request)               woken <= '0;
    else if (woken != SETTLE_EDGES) woken <= woken + 4'd1;

  always_ff @(posedge clk or posedge hold_request)
    if (hold_request)
      holding <= 1'b1;
    else if (release_pipe[1] && entry[4] && woken == SETTLE_EDGES)
      holding <= 1'b0;

  // Each held output changes with one stage of the code, so none glitches.
  logic [PHASES-1:0] held;

  assign held[RST]       = 1'b1;
  assign held[AZ]        = entry[1];
  assign held[SHORT]     = entry[1] && !entry[2];
  assign held[TP_HI]     = entry[1];
  assign held[PRE]       = entry[2];
  assign held[CLAMP]     = entry[1];
  assign held[CLAMP_Z]   = entry[3];
  assign held[SAMPLE]    = entry[4];
  assign held[TP_LO]     = 1'b0;
  assign held[DSW]       = 1'b0;
  assign held[VALID]     = 1'b0;
  assign held[OVERRANGE] = 1'b0;

  // bias off, counted from pd alone
  always_ff @(posedge clk or negedge pd)
    if (!pd)                         drowsy <= '0;
    else if (drowsy != SLEEP_EDGES)  drowsy <= drowsy + 3'd1;

  always_ff @(posedge clk or negedge pd)
    if (!pd) sleep <= 1'b0;
    else     sleep <= drowsy >= SLEEP_EDGES - 1;

  always_ff @(posedge clk or posedge hold_request)
    if (hold_request) wake <= 1'b0;
    else              wake <= holding && woken < WAKE_EDGES;

  // --------------------------------------------------------------------------
  // Cycle counter
  // --------------------------------------------------------------------------

  // The counter rests at 15 while held, so the first rising edge after the
  // release begins half cycle 0 of the first whole frame.
  logic [3:0] cycle;
  logic [3:0] cycle_next;
  logic [4:0] half_rise;
  logic [4:0] half_fall;

  assign cycle_next = cycle + 4'd1;
  assign half_rise  = {cycle_next, 1'b0};
  assign half_fall  = {cycle, 1'b1};

  always_ff @(posedge clk or posedge holding)
    if (holding) cycle <= 4'd15;
    else         cycle <= cycle_next;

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

  always_ff @(posedge clk or posedge holding)
    if (holding) begin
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
  logic test_frame, armed, primed, over_taken;

  always_ff @(posedge clk or posedge holding)
    if (holding)                                primed <= 1'b0;
    else if (armed && half_rise == SAMPLE_HALF) primed <= 1'b1;

  always_ff @(posedge clk or posedge holding)
    if (holding)                     over_taken <= 1'b0;
    else if (half_rise == OVER_HALF) over_taken <= over;

  always_ff @(negedge clk or posedge holding)
    if (holding) begin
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

  function automatic logic [PHASES-1:0] target(input logic [4:0] half, input logic test,
                                               input logic ready, input logic tripped);
    target = schedule(half);
    target[TP_LO]     = target[TP_LO] & test;
    target[VALID]     = target[VALID] & ready;
    target[OVERRANGE] = target[OVERRANGE] & ready & tripped;
  endfunction

  // --------------------------------------------------------------------------
  // Phase registers
  // --------------------------------------------------------------------------

  // Each phase is the XOR of a rising-edge and a falling-edge register. Each
  // register stores the wanted level XOR the other's present value, so the
  // output changes on either edge, and only one input of the XOR moves at a
  // time, which leaves no glitch.
  logic [PHASES-1:0] on_rise, on_fall, phases, outputs;

  always_ff @(posedge clk or posedge holding)
    if (holding) on_rise <= RESET_STATE;
    else         on_rise <= target(half_rise, test_frame, primed, over_taken) ^ on_fall;

  always_ff @(negedge clk or posedge holding)
    if (holding) on_fall <= '0;
    else         on_fall <= target(half_fall, test_frame, primed, over_taken) ^ on_rise;

  assign phases  = on_rise ^ on_fall;
  assign outputs = holding ? held : phases;

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------

  assign az        = outputs[AZ];
  assign rst       = outputs[RST];
  assign tp_hi     = outputs[TP_HI];
  assign tp_lo     = outputs[TP_LO];
  assign clamp     = outputs[CLAMP];
  assign clamp_z   = outputs[CLAMP_Z];
  assign sample    = outputs[SAMPLE];
  assign dsw       = outputs[DSW];
  assign short     = outputs[SHORT];
  assign pre       = outputs[PRE];
  assign valid     = outputs[VALID];
  assign overrange = outputs[OVERRANGE];

endmodule
