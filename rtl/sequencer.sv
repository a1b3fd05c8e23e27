// Wake-up sequencer on VDDD. EN low resets every flop at once, which asserts PD and CLAMP and
// clears READY, and with EN high a counter releases CLAMP at N1 (held there until BGOOD) and
// raises READY at N2. CLK reaches the flops only through a NAND with the raw EN, and they take
// the rising edge of its output (the falling edge of CLK), which rests high while EN is low.
// EN rising can therefore only shorten a low phase and never adds an active edge, and that edge
// can only disturb the first synchroniser stages, because every other flop holds its reset value
// until EN has been synchronised. BGOOD falling while EN is high sends the count back to N1, so
// CLAMP closes and READY drops, and the N2 - N1 settling interval runs again once BGOOD is back.

module sequencer (
  input  logic clk,
  input  logic en,
  input  logic bgood,
  output logic pd,
  output logic clamp,
  output logic ready
);

  localparam logic [7:0] N1 = 8'd80;
  localparam logic [7:0] N2 = 8'd170;

  logic       clk_gated;
  logic [1:0] en_sync;
  logic [1:0] bgood_sync;
  logic [7:0] count;
  logic       running;
  logic       bias_good;
  logic       advance;
  logic       clamp_q;
  logic       ready_q;

  // bias starts without the clock
  assign pd = ~en;

  assign clk_gated = ~(clk & en);

  // synchronisers
  always_ff @(posedge clk_gated or negedge en)
    if (!en) begin
      en_sync    <= 2'b00;
      bgood_sync <= 2'b00;
    end else begin
      en_sync    <= {en_sync[0], 1'b1};
      bgood_sync <= {bgood_sync[0], bgood};
    end

  assign running   = en_sync[1];
  assign bias_good = bgood_sync[1];

  // count holds at N1 until the bias is good, stops at N2, and falls back to N1 when the bias drops
  assign advance = running && count != N2 && (count != N1 || bias_good);

  always_ff @(posedge clk_gated or negedge en)
    if (!en) count <= 8'd0;
    else if (running && !bias_good && count > N1) count <= N1;
    else if (advance) count <= count + 8'd1;

  // registered, so counter transitions cannot glitch the outputs
  always_ff @(posedge clk_gated or negedge en)
    if (!en) begin
      clamp_q <= 1'b1;
      ready_q <= 1'b0;
    end else begin
      clamp_q <= !(bias_good && count >= N1);
      ready_q <= bias_good && count == N2;
    end

  // EN gates the outputs as well, so they are known while EN is low even before any reset edge
  assign clamp = clamp_q | ~en;
  assign ready = ready_q & en;

endmodule
