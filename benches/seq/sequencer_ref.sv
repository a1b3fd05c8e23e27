// Reference model of the wake-up table, one step per active clock edge

module sequencer_ref #(
  parameter int N1 = 80,
  parameter int N2 = 170
) (
  input  logic clk,
  input  logic en,
  input  logic bgood,
  output logic pd,
  output logic clamp,
  output logic ready
);

  // The active edge is CLK falling while EN is high. We count those edges from EN rising, and
  // the count of the table starts after the two EN synchroniser flops, so before edge k it
  // stands at k - 3 (or N1 while it waits for BGOOD).
  localparam int SYNC_EDGES = 2;

  int   edges;
  int   good_run;
  logic sampled_last;
  logic sampled_before;

  assign pd = ~en;

  // power-down
  always @(en)
    if (en !== 1'b1) begin
      edges          = 0;
      good_run       = 0;
      sampled_last   = 1'b0;
      sampled_before = 1'b0;
      clamp          = 1'b1;
      ready          = 1'b0;
    end

  // good_run counts the edges since BGOOD, as the synchroniser gives it, has been good without
  // a break from the count's arrival at N1. A break sends the count back to N1, which restarts
  // the N2 - N1 settling interval.
  always @(negedge clk)
    if (en === 1'b1) begin : active_edge
      logic bias;
      int   counted;

      edges   = edges + 1;
      counted = edges - 1 - SYNC_EDGES;
      bias    = sampled_before;

      clamp = !(bias && counted >= N1);
      ready = bias && good_run >= N2 - N1;

      if (bias && counted >= N1) good_run = good_run + 1;
      else good_run = 0;

      sampled_before = sampled_last;
      sampled_last   = bgood;
    end

endmodule
