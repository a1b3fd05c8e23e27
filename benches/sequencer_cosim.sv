`timescale 1ns / 1ps

// Digital model of the sequencer for ngspice's d_cosim, one input and one output vector.
// d_cosim hands the first node of each bracket to the most significant bit.
module sequencer_cosim (
  input  logic [2:0] inputs,
  output logic [2:0] outputs
);

  sequencer logic_core (
    .clk   (inputs[2]),
    .en    (inputs[1]),
    .bgood (inputs[0]),
    .pd    (outputs[2]),
    .clamp (outputs[1]),
    .ready (outputs[0])
  );

endmodule
