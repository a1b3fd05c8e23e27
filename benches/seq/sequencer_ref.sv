// Reference model of the wake-up table, one step per active clock edge

module sequencer_ref #(
  parameter int N1 = 64,
  parameter int N2 = 127
) (
  input  logic clk,
  input  logic en,
  input  logic bgood,
  output logic clamp_n,
  output logic ready
);

  // The active edge is CLK falling while EN is high. We count those edges from the moment EN
  // and BGOOD are both high. The count of the table starts after the two synchroniser edges
  // and each output is registered, so an output follows its count by three edges.
  localparam int LATENCY = 3;

  int edges;

  // EN or BGOOD low
  always @(en, bgood)
    if (!(en === 1'b1 && bgood === 1'b1)) begin
      edges   = 0;
      clamp_n = 1'b0;
      ready   = 1'b0;
    end

  always @(negedge clk)
    if (en === 1'b1 && bgood === 1'b1) begin
      edges   = edges + 1;
      clamp_n = edges >= N1 + LATENCY;
      ready   = edges >= N2 + LATENCY;
    end

endmodule
