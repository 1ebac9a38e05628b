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
  input  logic [4:0]  pins,
  output logic [13:0] phases
);

  logic az, rst, tp_hi, clamp, sample, pre;

  assign phases[13] = ~az;
  assign phases[12] = ~rst;
  assign phases[11] = ~tp_hi;
  assign phases[9]  = ~clamp;
  assign phases[7]  = ~sample;
  assign phases[4]  = ~pre;

  rssi_sequencer sequencer (
    .clk     (pins[4]),
    .rst_n   (pins[3]),
    .range   (pins[2:1]),
    .test_en (pins[0]),
    .az      (az),
    .rst     (rst),
    .tp_hi   (tp_hi),
    .tp_lo   (phases[10]),
    .clamp   (clamp),
    .clamp_z (phases[8]),
    .sample  (sample),
    .dsw     (phases[6]),
    .short   (phases[5]),
    .pre     (pre),
    .en_b    (phases[3]),
    .en_c    (phases[2]),
    .en_d    (phases[1]),
    .valid   (phases[0])
  );

endmodule
