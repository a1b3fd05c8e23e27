`timescale 1ns / 1ps

// Digital model of the sequencer for ngspice's d_cosim, one input and one output vector.
// d_cosim hands the first node of each bracket to the most significant bit.
module sequencer_cosim (
  input  logic [2:0] inputs,
  output logic [2:0] outputs
);

  // An edge crosses the bridge's threshold band as 0-x-1, which Verilog counts as
  // two edges, so an unknown input is taken as 0.
  logic clk, en, bgood;

  assign clk   = inputs[2] === 1'b1;
  assign en    = inputs[1] === 1'b1;
  assign bgood = inputs[0] === 1'b1;

  sequencer logic_core (
    .clk   (clk),
    .en    (en),
    .bgood (bgood),
    .pd    (outputs[2]),
    .clamp (outputs[1]),
    .ready (outputs[0])
  );

endmodule
