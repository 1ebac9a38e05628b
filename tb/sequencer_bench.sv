// ----------------------------------------------------------------------------
// sequencer_bench.sv
// Self-checking testbench of the sequencer and channel model
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module sequencer_bench;

  // --------------------------------------------------------------------------
  // Frame table
  // --------------------------------------------------------------------------

  // Times are in picoseconds. The phase intervals are those of the datasheet's
  // frame table (Operation, section 3), entered in microseconds.
  localparam longint HALF   = 125_000;
  localparam longint FRAME  = 32 * HALF;
  localparam longint TAKE   = 3_625_000;
  localparam longint SETTLE = HALF / 2;

  localparam int AZ = 0, RST = 1, TP_HI = 2, TP_LO = 3, CLAMP = 4, CLAMP_Z = 5,
                 SAMPLE = 6, DSW = 7, SHORT = 8, PRE = 9, VALID = 10,
                 EN_B = 11, EN_C = 12, EN_D = 13, OVERRANGE = 14, SLEEP = 15, WAKE = 16;
  localparam int PHASES  = 11;
  localparam int OUTPUTS = 17;

  string  label    [OUTPUTS];
  longint start_at [PHASES];
  longint stop_at  [PHASES];

  task automatic phase_row(input int index, input string name, input real start_us, input real stop_us);
    label[index]    = name;
    start_at[index] = longint'(start_us * 1.0e6);
    stop_at[index]  = longint'(stop_us * 1.0e6);
  endtask

  initial begin
    phase_row(AZ,      "az",      3.500, 0.875);
    phase_row(RST,     "rst",     3.375, 1.000);
    phase_row(TP_HI,   "tp_hi",   3.500, 1.000);
    phase_row(DSW,     "dsw",     0.750, 3.375);
    phase_row(SHORT,   "short",   3.500, 3.625);
    phase_row(PRE,     "pre",     3.625, 0.625);
    phase_row(CLAMP,   "clamp",   3.750, 1.250);
    phase_row(CLAMP_Z, "clamp_z", 0.625, 1.125);
    phase_row(SAMPLE,  "sample",  0.750, 3.250);
    phase_row(TP_LO,   "tp_lo",   1.750, 3.375);
    phase_row(VALID,   "valid",   3.375, 0.500);
    label[EN_B]      = "en_b";
    label[EN_C]      = "en_c";
    label[EN_D]      = "en_d";
    label[OVERRANGE] = "overrange";
    label[SLEEP]     = "sleep";
    label[WAKE]      = "wake";
  end

  // Hold and release, in rising clock edges: the entry steps after a reset's
  // release or a power-down's assertion, the bias turned off at the sixth
  // edge of pd whatever rst_n does, the filter short from the first edge
  // after every release, and frame 0 on the tenth edge after it.
  localparam int ENTRY_STEPS   = 4;
  localparam int SLEEP_EDGE    = 6;
  localparam int WAKE_EDGES    = 8;
  localparam int RELEASE_FRAME = 10;

  // --------------------------------------------------------------------------
  // Channel figures
  // --------------------------------------------------------------------------

  // The dark level is taken from the first reading and must leave room for
  // full scale within the output range of the datasheet's pin table. The
  // reading is held from the window's end and read twice under valid. Its
  // tolerance is 1 % of the change plus 2 mV. The model's output-path
  // gain, fitted at each corner, lies within a few tenths of a percent of
  // the stated 0.976, and its noise is about 0.1 mV a frame on range 0. A
  // window one half cycle short or long moves the change by 6 %.
  localparam real VREF         = 1.0;
  localparam real UNIT         = 0.5e-12;
  localparam real OUTPUT_GAIN  = 0.976;
  localparam real OUT_LOW      = 0.58;
  localparam real OUT_HIGH     = 2.48;
  localparam real FULL_SCALE   = 1.5;
  localparam real RELATIVE_TOL = 0.01;
  localparam real ABSOLUTE_TOL = 2.0e-3;
  localparam real LIGHT        = 0.5e-6;

  // The model's guard trips once o has risen this far in the window, holds
  // the charge there and raises over until the reference switch conducts.
  localparam real TRIP_CHANGE  = 1.9;

  real window;

  initial window = 1.0e-12 * (stop_at[SAMPLE] - stop_at[CLAMP]);

  function automatic real feedback(input int range);
    return 2.0 * UNIT * (1 << range);
  endfunction

  // --------------------------------------------------------------------------
  // Design and model
  // --------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       rst_n;
  logic [1:0] range = 2'd0;
  logic       test_en = 1'b0;
  logic       pd = 1'b0;
  real        photo_current = 0.0;
  real        out;

  logic az, rst, tp_hi, tp_lo, clamp, clamp_z, sample, dsw, short, pre;
  logic en_b, en_c, en_d, valid, over, overrange, sleep, wake;

  always #(HALF) clk = ~clk;

  rssi_sequencer sequencer (
    .clk (clk), .rst_n (rst_n), .range (range), .test_en (test_en), .pd (pd), .over (over),
    .az (az), .rst (rst), .tp_hi (tp_hi), .tp_lo (tp_lo), .clamp (clamp),
    .clamp_z (clamp_z), .sample (sample), .dsw (dsw), .short (short), .pre (pre),
    .en_b (en_b), .en_c (en_c), .en_d (en_d), .valid (valid),
    .overrange (overrange), .sleep (sleep), .wake (wake)
  );

  rssi_channel_model #(.trip_change (TRIP_CHANGE)) channel (
    .photo_current (photo_current),
    .az (az), .rst (rst), .tp_hi (tp_hi), .tp_lo (tp_lo), .clamp (clamp),
    .clamp_z (clamp_z), .sample (sample), .dsw (dsw), .short (short), .pre (pre),
    .en_b (en_b), .en_c (en_c), .en_d (en_d),
    .out (out), .over (over)
  );

  logic [OUTPUTS-1:0] outputs;

  assign outputs = {wake, sleep, overrange, en_d, en_c, en_b, valid, pre, short, dsw,
                    sample, clamp_z, clamp, tp_lo, tp_hi, rst, az};

  // --------------------------------------------------------------------------
  // Failures
  // --------------------------------------------------------------------------

  localparam int REPORTED = 40;

  int failures = 0;
  int checks   = 0;

  task automatic fail(input string text);
    failures++;
    if (failures <= REPORTED)
      $display("FAIL %0.3f us: %s", $realtime / 1.0e6, text);
    if (failures == REPORTED)
      $display("further failures are counted only");
  endtask

  // --------------------------------------------------------------------------
  // Frame plan
  // --------------------------------------------------------------------------

  // Each frame may run on one of two ranges and one of two modes: the old or
  // the new request, where the pins moved near the taking edge. The first
  // sight of the outputs decides which, and every later check holds to it.
  localparam int FRAMES = 256;

  int     range_old  [FRAMES];
  int     range_new  [FRAMES];
  int     range_seen [FRAMES];
  int     test_old   [FRAMES];
  int     test_new   [FRAMES];
  int     test_seen  [FRAMES];
  int     reads      [FRAMES];
  real    lit        [FRAMES];
  int     kept  = 0;
  int     taken = 0;
  bit     running = 1'b0;
  longint origin  = 0;
  real    dark    = 0.0;
  real    worst   = 0.0;
  bit     dark_known = 1'b0;

  function automatic longint now();
    return longint'($realtime);
  endfunction

  task automatic clear_plan();
    for (int f = 0; f < FRAMES; f++) begin
      range_old[f]  = -1;
      range_new[f]  = -1;
      range_seen[f] = -1;
      test_old[f]   = -1;
      test_new[f]   = -1;
      test_seen[f]  = -1;
      reads[f]      = 0;
      lit[f]        = -1.0;
    end
  endtask

  task automatic plan(input int frame, input int old_range, input int new_range,
                      input int old_test, input int new_test);
    range_old[frame] = old_range;
    range_new[frame] = new_range;
    test_old[frame]  = old_test;
    test_new[frame]  = new_test;
  endtask

  function automatic int decode(input logic b, input logic c, input logic d);
    case ({b, c, d})
      3'b000:  return 0;
      3'b100:  return 1;
      3'b110:  return 2;
      3'b111:  return 3;
      default: return -1;
    endcase
  endfunction

  task automatic range_of(input int frame, output int range_used);
    int seen;
    if (range_seen[frame] < 0) begin
      seen = decode(en_b, en_c, en_d);
      if (range_old[frame] < 0)
        fail($sformatf("frame %0d has no planned range", frame));
      else if (seen != range_old[frame] && seen != range_new[frame])
        fail($sformatf("frame %0d takes range code %b%b%b, asked %0d or %0d",
                       frame, en_b, en_c, en_d, range_old[frame], range_new[frame]));
      range_seen[frame] = (seen == range_old[frame]) ? range_old[frame] : range_new[frame];
      if (range_old[frame] != range_new[frame])
        if (seen == range_old[frame]) kept++; else taken++;
    end
    range_used = range_seen[frame];
  endtask

  task automatic test_of(input int frame, output int test_used);
    if (test_seen[frame] < 0) begin
      if (test_old[frame] < 0)
        fail($sformatf("frame %0d has no planned mode", frame));
      test_seen[frame] = (tp_lo === (test_old[frame] == 1)) ? test_old[frame] : test_new[frame];
    end
    test_used = test_seen[frame];
  endtask

  // --------------------------------------------------------------------------
  // Levels and readings
  // --------------------------------------------------------------------------

  // Checked in the middle of every half cycle. Before frame 0 of a run only
  // valid is judged. Frame 0 runs before any request is taken, so its range
  // and mode are not judged.
  function automatic bit inside_phase(input int index, input longint position);
    if (start_at[index] < stop_at[index])
      return position >= start_at[index] && position < stop_at[index];
    return position >= start_at[index] || position < stop_at[index];
  endfunction

  function automatic int owner(input int index, input int frame, input longint position);
    if (start_at[index] > stop_at[index] && position < stop_at[index])
      return frame - 1;
    return frame;
  endfunction

  task automatic check_level(input int index, input int expected);
    checks++;
    if (outputs[index] !== expected[0])
      fail($sformatf("%s is %b, expected %0d", label[index], outputs[index], expected));
  endtask

  function automatic real light_of(input int frame);
    return lit[frame] >= 0.0 ? lit[frame] : photo_current;
  endfunction

  // The change of o that the frame's charge asks for, before the guard
  function automatic real swing_of(input int frame, input int range_used, input int test_used);
    return (light_of(frame) * window + test_used * UNIT * VREF) / feedback(range_used);
  endfunction

  task automatic check_reading(input int frame);
    int  range_used, test_used;
    real change, expected;
    range_of(frame, range_used);
    test_of(frame, test_used);
    change   = OUTPUT_GAIN * swing_of(frame, range_used, test_used);
    reads[frame]++;
    checks++;
    if (swing_of(frame, range_used, test_used) >= TRIP_CHANGE) begin
      if (!dark_known || out < dark + OUTPUT_GAIN * FULL_SCALE - ABSOLUTE_TOL)
        fail($sformatf("guarded frame %0d reads %0.4f V, below full scale", frame, out));
      return;
    end
    if (!dark_known) begin
      dark       = out - change;
      dark_known = 1'b1;
      $display("dark level %0.4f V from frame %0d", dark, frame);
      if (dark < OUT_LOW || dark + OUTPUT_GAIN * FULL_SCALE > OUT_HIGH)
        fail($sformatf("dark level %0.4f V leaves no room for full scale in %0.2f to %0.2f V",
                       dark, OUT_LOW, OUT_HIGH));
      return;
    end
    expected = dark + change;
    if (frame == 1 && reads[frame] == 1)
      $display("first reading under valid %0.4f V, expected %0.4f V", out, expected);
    if (out - expected > worst)
      worst = out - expected;
    if (expected - out > worst)
      worst = expected - out;
    if (out - expected > RELATIVE_TOL * change + ABSOLUTE_TOL ||
        expected - out > RELATIVE_TOL * change + ABSOLUTE_TOL)
      fail($sformatf("frame %0d reads %0.4f V on range %0d, mode %0d, expected %0.4f V",
                     frame, out, range_used, test_used, expected));
  endtask

  task automatic check_half();
    longint elapsed, position;
    int     frame, half, range_used, test_used, code;

    if (!running) begin
      checks++;
      if (valid !== 1'b0 || overrange !== 1'b0)
        fail($sformatf("valid is %b and overrange %b before the first frame", valid, overrange));
      return;
    end

    elapsed  = now() - origin;
    frame    = elapsed / FRAME;
    position = elapsed % FRAME;
    half     = position / HALF;

    check_level(SLEEP, 0);
    check_level(WAKE, 0);

    for (int index = 0; index < PHASES; index++) begin
      int wanted, belongs;
      wanted  = inside_phase(index, position);
      belongs = owner(index, frame, position);
      if (index == VALID) begin
        wanted = wanted && belongs >= 1;
        if (wanted) begin
          range_of(belongs, range_used);
          test_of(belongs, test_used);
        end
        check_level(OVERRANGE, wanted && swing_of(belongs, range_used, test_used) >= TRIP_CHANGE);
      end
      if (index == TP_LO && wanted) begin
        if (belongs < 1) continue;
        test_of(belongs, test_used);
        wanted = test_used;
      end
      check_level(index, wanted);
    end

    frame = position >= TAKE ? frame + 1 : frame;
    if (frame >= 1) begin
      range_of(frame, range_used);
      code = (range_used >= 1) | (range_used >= 2) << 1 | (range_used == 3) << 2;
      check_level(EN_B, code[0]);
      check_level(EN_C, code[1]);
      check_level(EN_D, code[2]);
    end

    frame = elapsed / FRAME;
    if (half == 27 && frame >= 1)
      check_reading(frame);
    if (half == 3 && frame >= 2)
      check_reading(frame - 1);
  endtask

  always @(clk) begin
    #(SETTLE);
    check_half();
  end

  // --------------------------------------------------------------------------
  // Edges
  // --------------------------------------------------------------------------

  // Every change must fall on a half-cycle boundary, and a range output may
  // change only at the taking edge. A second change at one time is a glitch.
  logic [OUTPUTS-1:0] previous;
  longint             changed_at [OUTPUTS];

  initial
    for (int index = 0; index < OUTPUTS; index++)
      changed_at[index] = -1;

  always @(outputs) begin
    longint position;
    position = (now() - origin) % FRAME;
    for (int index = 0; index < OUTPUTS; index++)
      if (outputs[index] !== previous[index]) begin
        if (running) begin
          checks++;
          if (position % HALF != 0)
            fail($sformatf("%s moves %0d ps into a half cycle", label[index], position % HALF));
          else if (index >= EN_B && index <= EN_D && position != TAKE)
            fail($sformatf("%s moves at %0.3f us of the frame", label[index], position / 1.0e6));
          if (changed_at[index] == now())
            fail($sformatf("%s glitches", label[index]));
        end
        changed_at[index] = now();
      end
    previous = outputs;
  end

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  task automatic wait_until(input int frame, input longint position);
    longint target;
    target = origin + frame * FRAME + position;
    if (target > now())
      #(target - now());
  endtask

  // The reset leaves through a two-stage synchroniser, so frame 0 begins on
  // the third rising edge after the release.
  // Held outputs: rst alone at once, then az with short, the x clamp and
  // the test plate's return, pre, the z clamp and the hold, one step a
  // rising edge.
  function automatic logic [OUTPUTS-1:0] held_state(input int step, input bit asleep,
                                                    input bit waking);
    logic [OUTPUTS-1:0] state;
    state        = '0;
    state[RST]   = 1'b1;
    state[AZ]    = step >= 1;
    state[SHORT] = step == 1;
    state[TP_HI] = step >= 1;
    state[PRE]   = step >= 2;
    state[CLAMP] = step >= 1;
    state[CLAMP_Z] = step >= 3;
    state[SAMPLE]  = step >= 4;
    state[SLEEP]   = asleep;
    state[WAKE]    = waking;
    return state;
  endfunction

  task automatic expect_outputs(input logic [OUTPUTS-1:0] expected, input string when);
    checks++;
    if (outputs !== expected)
      for (int index = 0; index < OUTPUTS; index++)
        if (outputs[index] !== expected[index])
          fail($sformatf("%s: %s is %b, expected %b", when, label[index], outputs[index],
                         expected[index]));
  endtask

  task automatic next_rise();
    @(posedge clk);
    #(SETTLE);
  endtask

  // The entry runs from the release with the filter short, and frame 0
  // begins on the tenth rising edge.
  task automatic release_reset();
    rst_n = 1'b1;
    for (int edge_count = 1; edge_count < RELEASE_FRAME; edge_count++) begin
      next_rise();
      expect_outputs(held_state(edge_count - 1 < ENTRY_STEPS ? edge_count - 1 : ENTRY_STEPS, 0,
                                edge_count <= WAKE_EDGES),
                     $sformatf("rising edge %0d after the release", edge_count));
    end
    @(posedge clk);
    origin  = now();
    running = 1'b1;
  endtask

  // rst at once, dsw open at once, nothing else closed; a sleeping bias
  // stays off
  task automatic assert_reset(input bit asleep = 0);
    rst_n   = 1'b0;
    running = 1'b0;
    #1;
    expect_outputs(held_state(0, asleep, 0), "reset asserted");
  endtask

  task automatic hold_reset(input int edges);
    repeat (edges) begin
      next_rise();
      expect_outputs(held_state(0, 0, 0), "reset held");
    end
  endtask

  // Power-down: the same entry from the assertion, then the bias off.
  task automatic assert_power_down(input int edges);
    pd      = 1'b1;
    running = 1'b0;
    #1;
    expect_outputs(held_state(0, 0, 0), "pd asserted");
    for (int edge_count = 1; edge_count <= edges; edge_count++) begin
      next_rise();
      expect_outputs(held_state(edge_count - 1 < ENTRY_STEPS ? edge_count - 1 : ENTRY_STEPS,
                                edge_count >= SLEEP_EDGE, 0),
                     $sformatf("rising edge %0d of power-down", edge_count));
    end
  endtask

  // The bias returns at once, the filter is shorted from the first rising
  // edge, and frame 0 waits for the bias to settle.
  task automatic release_power_down();
    pd = 1'b0;
    #1;
    expect_outputs(held_state(ENTRY_STEPS, 0, 0), "pd released");
    for (int edge_count = 1; edge_count < RELEASE_FRAME; edge_count++) begin
      next_rise();
      expect_outputs(held_state(ENTRY_STEPS, 0, edge_count <= WAKE_EDGES),
                     $sformatf("rising edge %0d after power-down", edge_count));
    end
    @(posedge clk);
    origin  = now();
    running = 1'b1;
  endtask

  // A frame's light, set while rst holds det
  task automatic light_frame(input int frame, input real current);
    wait_until(frame, 200_000);
    photo_current = current;
    lit[frame]    = current;
  endtask

  task automatic clean_request(input int frame, input int new_range, input int new_test);
    wait_until(frame, 1_000_000);
    plan(frame + 1, new_range, new_range, new_test, new_test);
    wait_until(frame, 1_500_000);
    range   = new_range;
    test_en = new_test;
  endtask

  task automatic quiet_frame(input int frame);
    wait_until(frame, 1_000_000);
    plan(frame + 1, range, range, test_en, test_en);
  endtask

  // The three pins move one at a time, the first at offset from the taking
  // edge, all within less than a clock period, as the bits of one bus would.
  task automatic skewed_request(input int frame, input int new_range, input int new_test,
                                input longint offset, input longint skew, input longint test_delay,
                                input bit high_first);
    longint times [3];
    int     order [3];
    wait_until(frame, 1_000_000);
    plan(frame + 1, range, new_range, test_en, new_test);
    times[0] = TAKE + offset;
    times[1] = TAKE + offset + skew;
    times[2] = TAKE + offset + test_delay;
    for (int step = 0; step < 3; step++) begin
      int first;
      first = 0;
      for (int pin = 1; pin < 3; pin++)
        if (times[pin] < times[first])
          first = pin;
      wait_until(frame, times[first]);
      case (first)
        0: if (high_first) range[1] = new_range[1]; else range[0] = new_range[0];
        1: if (high_first) range[0] = new_range[0]; else range[1] = new_range[1];
        2: test_en = new_test;
      endcase
      times[first] = 64'h7fff_ffff_ffff_ffff;
    end
  endtask

  task automatic close_run(input int frames);
    for (int frame = 1; frame < frames; frame++)
      if (reads[frame] != 2)
        fail($sformatf("frame %0d was read %0d times, not twice", frame, reads[frame]));
  endtask

  // Every ordered pair of ranges follows once.
  int tour [13] = '{0, 1, 2, 3, 0, 2, 1, 3, 2, 0, 3, 1, 0};

  // Overloads on range 0: twice full scale, 1.3 and 1.45 times full scale,
  // which trip 51 ns and 250 ns before the window ends, and 1.15 times,
  // which stays below the trip. Dark frames between them.
  real overloads [8] = '{1.5e-6, 0.0, 0.975e-6, 0.0, 1.086e-6, 0.0, 0.8625e-6, 0.0};

  initial begin
    int frame;

    rst_n = 1'b0;
    clear_plan();
    previous = outputs;

    // Dark run: range change every frame, test frames alternate
    #(1_010_000);
    hold_reset(2);
    release_reset();
    quiet_frame(0);
    for (frame = 1; frame < 13; frame++)
      clean_request(frame, tour[frame], frame % 2);
    quiet_frame(13);

    // Reset inside the window, pins moving while it is held
    wait_until(14, 2_100_000);
    assert_reset();
    close_run(14);
    photo_current = LIGHT;
    #(170_000) range = 2'd3; test_en = 1'b1;
    #(230_000) range = 2'd2;
    #(310_000) range = 2'd1; test_en = 1'b0;
    #(520_000);
    clear_plan();
    hold_reset(1);

    // Lit run: first reading under valid on range 1, then two tours
    release_reset();
    quiet_frame(0);
    frame = 1;
    for (int pass = 0; pass < 2; pass++)
      for (int step = 1; step < 13; step++) begin
        clean_request(frame, tour[step], (step + pass) % 2);
        frame++;
      end

    // Skewed requests near the taking edge, each followed by a quiet frame
    for (int trial = 0; trial < 48; trial++) begin
      int     new_range;
      longint offset, skew, test_delay;
      if (trial == 24) begin
        clean_request(frame, 1, test_en);
        frame++;
      end
      new_range  = trial < 24 ? (range == 0 ? 3 : 0) : (range == 1 ? 2 : 1);
      offset     = -1_250_000 + (trial % 24) * 62_500;
      skew       = 10_000 + (trial % 5) * 57_500;
      test_delay = (trial % 3 == 0) ? -skew / 2 : (trial % 3 == 1) ? skew / 2 : skew + 3_000;
      skewed_request(frame, new_range, !test_en, offset, skew, test_delay, trial % 2);
      quiet_frame(frame + 1);
      frame += 2;
    end

    // Overloads on range 0 without test frames, then light again
    clean_request(frame, 0, 0);
    frame++;
    quiet_frame(frame);
    frame++;
    for (int index = 0; index < 8; index++) begin
      quiet_frame(frame);
      light_frame(frame, overloads[index]);
      frame++;
    end
    quiet_frame(frame);
    light_frame(frame, LIGHT);
    frame++;
    quiet_frame(frame);
    wait_until(frame + 1, 1_000_000);
    close_run(frame + 1);

    // Power-down inside a window, a reset while powered down, and the
    // first reading after the wake-up
    wait_until(frame + 1, 2_300_000);
    assert_power_down(12);
    photo_current = 2 * LIGHT;
    assert_reset(1);
    #(400_000);
    rst_n = 1'b1;
    for (int edge_count = 1; edge_count <= 2 * ENTRY_STEPS; edge_count++) begin
      next_rise();
      expect_outputs(held_state(edge_count - 1 < ENTRY_STEPS ? edge_count - 1 : ENTRY_STEPS, 1, 0),
                     $sformatf("rising edge %0d after a reset in power-down", edge_count));
    end
    clear_plan();
    release_power_down();
    quiet_frame(0);
    quiet_frame(1);
    quiet_frame(2);
    wait_until(3, 1_000_000);
    close_run(3);

    // pd while the reset is held: the bias sleeps all the same, and the
    // release after both wakes it
    wait_until(3, 2_600_000);
    assert_reset();
    #(300_000);
    pd = 1'b1;
    for (int edge_count = 1; edge_count <= SLEEP_EDGE + 1; edge_count++) begin
      next_rise();
      expect_outputs(held_state(0, edge_count >= SLEEP_EDGE, 0),
                     $sformatf("rising edge %0d of pd in reset", edge_count));
    end
    pd = 1'b0;
    #(100_000);
    clear_plan();
    release_reset();
    quiet_frame(0);
    quiet_frame(1);
    wait_until(2, 1_000_000);
    close_run(2);

    finish_run();
  end

  // --------------------------------------------------------------------------
  // End of run
  // --------------------------------------------------------------------------

  localparam longint LIMIT = 2_000_000_000;

  task automatic finish_run();
    $display("skewed requests kept %0d, taken %0d", kept, taken);
    $display("largest reading error %0.2f mV", 1.0e3 * worst);
    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish(0);
  endtask

  initial begin
    #(LIMIT);
    fail("the run did not reach its end");
    finish_run();
  end

endmodule
