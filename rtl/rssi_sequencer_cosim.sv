// ----------------------------------------------------------------------------
// rssi_sequencer_cosim.sv
// Sequencer wrapper for ngspice d_cosim with Icarus
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// d_cosim takes one input and one output vector. The first node of each
// bracketed list in the deck is the most significant bit. d_cosim holds every
// output at 0 until its first evaluation, so the phases that the reset state
// asserts leave inverted and the deck inverts them back: the operating point
// then sees the reset state rather than every switch open and the gate
// floating.
module rssi_sequencer_cosim (
  input  logic [6:0]  pins,
  output logic [16:0] phases
);

  logic az, rst, tp_hi, clamp, sample, pre;

  assign phases[16] = ~az;
  assign phases[15] = ~rst;
  assign phases[14] = ~tp_hi;
  assign phases[12] = ~clamp;
  assign phases[10] = ~sample;
  assign phases[7]  = ~pre;

  rssi_sequencer sequencer (
    .clk       (pins[6]),
    .rst_n     (pins[5]),
    .range     (pins[4:3]),
    .test_en   (pins[2]),
    .pd        (pins[1]),
    .over      (pins[0]),
    .az        (az),
    .rst       (rst),
    .tp_hi     (tp_hi),
    .tp_lo     (phases[13]),
    .clamp     (clamp),
    .clamp_z   (phases[11]),
    .sample    (sample),
    .dsw       (phases[9]),
    .short     (phases[8]),
    .pre       (pre),
    .en_b      (phases[6]),
    .en_c      (phases[5]),
    .en_d      (phases[4]),
    .valid     (phases[3]),
    .overrange (phases[2]),
    .sleep     (phases[1]),
    .wake      (phases[0])
  );

endmodule
