// Reset test of the sequencer, from flops that all start unknown

`timescale 1ns / 10ps

module sequencer_reset_tb;

  localparam realtime PERIOD = 100ns;
  localparam realtime LIMIT = 1ms;

  // Two copies see the same EN and BGOOD. The first one's CLK is unknown when EN falls, which
  // gives its gated clock an edge from X to 1, and the second one's CLK is already low, so only
  // the asynchronous reset and the EN gating of the outputs can make its outputs known.
  logic clk;
  logic clock_on = 1'b0;
  logic clock_started = 1'b0;
  logic en;
  logic bgood;
  wire  clk_low_first = clock_started ? clk : 1'b0;

  logic pd, clamp, ready;
  logic pd_low, clamp_low, ready_low;

  // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known, so it is
  // applied to this vector instead.
  wire [5:0] outputs = {pd, clamp, ready, pd_low, clamp_low, ready_low};

  sequencer dut (
    .clk   (clk),
    .en    (en),
    .bgood (bgood),
    .pd    (pd),
    .clamp (clamp),
    .ready (ready)
  );

  sequencer dut_clock_low (
    .clk   (clk_low_first),
    .en    (en),
    .bgood (bgood),
    .pd    (pd_low),
    .clamp (clamp_low),
    .ready (ready_low)
  );

  always begin
    #(PERIOD / 2);
    if (clock_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
  end

  // Watching is set by a nonblocking assignment in the step that drives EN low, so the first
  // look comes after that step's continuous assignments. From then on every output change is seen.
  bit    watching = 0;
  int    unknowns = 0;
  int    changes = 0;
  string first_unknown;

  always @(outputs, watching)
    if (watching) begin
      changes = changes + 1;
      if ($isunknown(outputs)) begin
        if (first_unknown == "")
          first_unknown = $sformatf(", first at %0.2f ns: PD CLAMP READY %b %b", $realtime,
                                    outputs[5:3], outputs[2:0]);
        unknowns = unknowns + 1;
      end
    end

  // checks, each over a window of the run
  int      checks = 0;
  int      failures = 0;
  int      window_unknowns;
  int      window_changes;
  realtime window_start;

  task automatic check(input string name, input bit ok, input string detail);
    checks = checks + 1;
    if (!ok) failures = failures + 1;
    $display("check %s reset.%s: %s", ok ? "pass" : "fail", name, detail);
  endtask

  task automatic open_window();
    window_unknowns = unknowns;
    window_changes = changes;
    window_start = $realtime;
    first_unknown = "";
  endtask

  // most_changes bounds the output changes of both copies together
  task automatic close_window(input string name, input logic [2:0] levels, input int most_changes);
    int found;
    int moved;

    found = unknowns - window_unknowns;
    moved = changes - window_changes;
    check(name, found == 0 && moved <= most_changes && outputs === {levels, levels},
          $sformatf("%0d unknown outputs in %0.0f ns, %0d changes, ends PD CLAMP READY %b %b%s",
                    found, $realtime - window_start, moved, outputs[5:3], outputs[2:0],
                    first_unknown));
  endtask

  initial begin
    fork
      begin
        #LIMIT;
        $display("timeout sequencer_reset_tb at %0.1f ns", $realtime);
        $finish(0);
      end
    join_none

    // before EN is driven, everything is unknown
    #20ns;
    check("start_unknown", outputs === 6'bx,
          $sformatf("CLK %b EN %b BGOOD %b, PD CLAMP READY %b %b", clk, en, bgood,
                    outputs[5:3], outputs[2:0]));

    // EN low, the clock and BGOOD still unknown
    open_window();
    en = 1'b0;
    watching <= 1'b1;
    #10ps;
    close_window("en_low", 3'b110, 1);
    open_window();
    #1us;
    close_window("clock_unknown", 3'b110, 0);

    // power-down with the clock running, then stopped low and high; BGOOD is unknown until the end
    open_window();
    clk = 1'b0;
    clock_started = 1'b1;
    clock_on = 1'b1;
    #2us;
    close_window("clock_running", 3'b110, 0);

    open_window();
    wait (clk === 1'b0);
    clock_on = 1'b0;
    #1us;
    close_window("clock_stopped_low", 3'b110, 0);

    open_window();
    clock_on = 1'b1;
    wait (clk === 1'b1);
    clock_on = 1'b0;
    #1us;
    close_window("clock_stopped_high", 3'b110, 0);

    open_window();
    bgood = 1'b0;
    clock_on = 1'b1;
    #1us;
    close_window("bgood_low", 3'b110, 0);

    // wake-up to READY: PD falls, CLAMP falls, READY rises in each copy
    open_window();
    @(negedge clk);
    #(PERIOD / 4);
    en = 1'b1;
    #(PERIOD * 30);
    bgood = 1'b1;
    #(PERIOD * 200);
    close_window("wake", 3'b001, 6);

    // back to power-down with the clock stopped
    open_window();
    wait (clk === 1'b1);
    clock_on = 1'b0;
    #(PERIOD / 4);
    en = 1'b0;
    #1us;
    close_window("powered_down_again", 3'b110, 6);

    check("monitor", changes > 0, $sformatf("%0d output changes seen in all", changes));
    $display("summary sequencer_reset_tb checks=%0d failures=%0d", checks, failures);
    $finish(0);
  end

endmodule
