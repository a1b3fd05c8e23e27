// Wake-up sequencer on the switched VDDD. The flops are held in reset while EN and BGOOD are
// not both high, so a BGOOD drop of any length closes the clamp and drops READY at once, and
// every release starts the same two intervals again: CLAMP opens N1 counts after BGOOD has
// passed its two-flop synchroniser and READY rises at N2. CLK reaches the flops through a NAND
// with EN and they take its rising edge (CLK falling), so EN rising never adds an active edge.
//
// We need no EN synchroniser of its own. EN is part of the reset, so the BGOOD synchroniser
// also times the release after EN rises, and it is the only flop whose D differs from its
// reset value when the reset lets go; every later flop keeps its reset value until the
// synchroniser's output is high.

module sequencer (
  input  logic clk,
  input  logic en,
  input  logic bgood,
  output logic clamp_n,
  output logic ready
);

  localparam logic [6:0] N1 = 7'd64;
  localparam logic [6:0] N2 = 7'd127;

  logic       clk_gated;
  logic       awake_n;
  logic [1:0] good_sync;
  logic       good;
  logic [6:0] count;
  logic       open_q;
  logic       ready_q;

  assign clk_gated = ~(clk & en);
  assign awake_n   = en & bgood;

  // BGOOD synchroniser, cleared at once by EN or BGOOD low
  always_ff @(posedge clk_gated or negedge awake_n)
    if (!awake_n) good_sync <= 2'b00;
    else good_sync <= {good_sync[0], bgood};

  assign good = good_sync[1];

  // settling count, stops at N2
  always_ff @(posedge clk_gated or negedge awake_n)
    if (!awake_n) count <= 7'd0;
    else if (good && count != N2) count <= count + 7'd1;

  // The count stays at zero until good is high, so the compares need no term of their own.
  always_ff @(posedge clk_gated or negedge awake_n)
    if (!awake_n) begin
      open_q  <= 1'b0;
      ready_q <= 1'b0;
    end else begin
      open_q  <= count >= N1;
      ready_q <= count == N2;
    end

  // EN gates the outputs as well, so they are known while EN is low even before any reset edge
  assign clamp_n = open_q & en;
  assign ready   = ready_q & en;

endmodule
