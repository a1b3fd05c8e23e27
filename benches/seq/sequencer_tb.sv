// Self-checking testbench of the sequencer against its reference model

`timescale 1ns / 10ps

module sequencer_tb;

  localparam int N1 = 80;
  localparam int N2 = 170;
  localparam int SETTLE = N2 - N1;
  localparam realtime PERIOD = 100ns;
  localparam realtime LIMIT = 4ms;

  // Edges are counted from EN rising, and an output follows its cause by the two synchroniser
  // flops and its own register, so CLAMP opens at edge N1 + 3 and READY rises at edge N2 + 3.
  // A BGOOD change first sampled at edge k reaches the outputs at edge k + 2.
  localparam int CLAMP_EDGE = N1 + 3;
  localparam int READY_EDGE = N2 + 3;
  localparam int BGOOD_LATENCY = 2;

  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic en;
  logic bgood;

  logic pd, clamp, ready;
  logic pd_ref, clamp_ref, ready_ref;

  sequencer dut (
    .clk   (clk),
    .en    (en),
    .bgood (bgood),
    .pd    (pd),
    .clamp (clamp),
    .ready (ready)
  );

  sequencer_ref #(.N1(N1), .N2(N2)) model (
    .clk   (clk),
    .en    (en),
    .bgood (bgood),
    .pd    (pd_ref),
    .clamp (clamp_ref),
    .ready (ready_ref)
  );

  // clock, stopped at whichever level it has
  always begin
    #(PERIOD / 2);
    if (clock_on) clk = ~clk;
  end

  // active edges since EN rose
  int      edges = 0;
  realtime edge_time = -1.0;
  realtime en_time = -1.0;
  event    active_edge;

  always @(negedge clk)
    if (en === 1'b1) begin
      edges = edges + 1;
      edge_time = $realtime;
      -> active_edge;
    end

  // EN changes only here, so that en_time is set before any output moves
  task automatic drive_en(input logic value);
    en_time = $realtime;
    if (value) edges = 0;
    en = value;
  endtask

  // output transitions, tagged "en" at an EN change, with the edge number at an active edge,
  // and with the time anywhere else
  string pd_log, clamp_log, ready_log;

  function automatic string tag();
    if ($realtime == en_time) return "en";
    if ($realtime == edge_time && en === 1'b1) return $sformatf("%0d", edges);
    return $sformatf("t%0.2f", $realtime);
  endfunction

  always @(pd) pd_log = {pd_log, " ", $sformatf("%b@%s", pd, tag())};
  always @(clamp) clamp_log = {clamp_log, " ", $sformatf("%b@%s", clamp, tag())};
  always @(ready) ready_log = {ready_log, " ", $sformatf("%b@%s", ready, tag())};

  realtime clamp_opened;
  realtime ready_rose;

  always @(negedge clamp) clamp_opened = $realtime;
  always @(posedge ready) ready_rose = $realtime;

  // lockstep comparison with the model on a 1 ns grid, half-way between stimulus times
  bit    comparing = 0;
  int    samples;
  int    mismatches;
  string first_mismatch;
  int    all_samples = 0;
  int    all_mismatches = 0;

  initial begin
    #0.5ns;
    forever begin
      #1ns;
      if (comparing) begin
        samples = samples + 1;
        all_samples = all_samples + 1;
        if ({pd, clamp, ready} !== {pd_ref, clamp_ref, ready_ref}) begin
          all_mismatches = all_mismatches + 1;
          if (mismatches == 0)
            first_mismatch = $sformatf(", first at %0.1f ns: rtl %b%b%b model %b%b%b",
                                       $realtime, pd, clamp, ready, pd_ref, clamp_ref, ready_ref);
          mismatches = mismatches + 1;
        end
      end
    end
  end

  // checks
  int    checks = 0;
  int    failures = 0;
  string scenario = "setup";

  task automatic check(input string name, input bit ok, input string detail);
    checks = checks + 1;
    if (!ok) failures = failures + 1;
    $display("check %s %s.%s: %s", ok ? "pass" : "fail", scenario, name, detail);
  endtask

  task automatic expect_log(input string name, input string got, input string expected);
    string detail;
    if (got != expected) detail = $sformatf("got [%s], expected [%s]", got, expected);
    else if (got == "") detail = "no change";
    else detail = got.substr(1, got.len() - 1);
    check(name, got == expected, detail);
  endtask

  // levels are read 10 ps on, after the continuous assignments have followed a change of EN
  task automatic expect_levels(input string name, input logic pd_level, input logic clamp_level,
                               input logic ready_level);
    #10ps;
    check(name, {pd, clamp, ready} === {pd_level, clamp_level, ready_level},
          $sformatf("PD %b CLAMP %b READY %b, expected %b %b %b", pd, clamp, ready,
                    pd_level, clamp_level, ready_level));
  endtask

  // expected transitions, each " value@tag"
  function automatic string at(input logic value, input int edge_number);
    return $sformatf(" %b@%0d", value, edge_number);
  endfunction

  function automatic string at_en(input logic value);
    return $sformatf(" %b@en", value);
  endfunction

  // waits
  task automatic wait_edge(input int number);
    while (edges < number) @(active_edge);
  endtask

  // between an active edge and the next rising edge (CLK low), or in the high phase after it
  task automatic low_phase_after(input int number);
    wait_edge(number);
    #(PERIOD / 4);
  endtask

  task automatic high_phase_after(input int number);
    wait_edge(number);
    #(PERIOD * 3 / 4);
  endtask

  task automatic clocks(input int count);
    #(PERIOD * count);
  endtask

  // scenarios
  task automatic start(input string name);
    drive_en(1'b0);
    bgood = 1'b0;
    clock_on = 1'b1;
    clocks(10);
    @(negedge clk);
    #(PERIOD / 4);
    scenario = name;
    pd_log = "";
    clamp_log = "";
    ready_log = "";
    samples = 0;
    mismatches = 0;
    first_mismatch = "";
    clamp_opened = -1.0;
    ready_rose = -1.0;
  endtask

  task automatic finish(input string pd_expected, input string clamp_expected,
                        input string ready_expected);
    expect_log("pd", pd_log, pd_expected);
    expect_log("clamp", clamp_log, clamp_expected);
    expect_log("ready", ready_log, ready_expected);
    check("model", samples > 0 && mismatches == 0,
          $sformatf("%0d samples, %0d mismatches%s", samples, mismatches, first_mismatch));
  endtask

  // EN rises with CLK low, BGOOD follows 30 clocks later
  task automatic wake();
    drive_en(1'b1);
    low_phase_after(30);
    bgood = 1'b1;
  endtask

  string normal_pd, normal_clamp, normal_ready;

  // EN low for 20 ns, offset from a falling edge, in the middle of a run
  task automatic en_low_pulse(input string name, input realtime offset);
    start(name);
    wake();
    wait_edge(200);
    #offset;
    drive_en(1'b0);
    #20ns;
    drive_en(1'b1);
    wait_edge(READY_EDGE + 20);
    finish({normal_pd, at_en(1), at_en(0)}, {normal_clamp, at_en(1), normal_clamp},
           {normal_ready, at_en(0), normal_ready});
  endtask

  // EN high for 20 ns from power-down, then a full wake-up
  task automatic en_high_pulse(input string name, input realtime offset);
    start(name);
    bgood = 1'b1;
    #offset;
    drive_en(1'b1);
    #20ns;
    drive_en(1'b0);
    clocks(20);
    expect_levels("powered_down", 1, 1, 0);
    drive_en(1'b1);
    wait_edge(READY_EDGE + 20);
    finish({at_en(0), at_en(1), normal_pd}, normal_clamp, normal_ready);
  endtask

  initial begin
    realtime rose;
    realtime opening;
    realtime settling;

    normal_pd = at_en(0);
    normal_clamp = at(0, CLAMP_EDGE);
    normal_ready = at(1, READY_EDGE);

    fork
      begin
        #LIMIT;
        $display("timeout sequencer_tb at %0.1f ns in %s", $realtime, scenario);
        $finish(0);
      end
    join_none

    #1ns;
    drive_en(1'b0);
    bgood = 1'b0;
    #1ns;
    comparing = 1;

    // normal wake-up, with the delays from EN in time as well as in edges
    start("wake");
    expect_levels("powered_down", 1, 1, 0);
    @(negedge clk);
    #(PERIOD / 4);
    rose = $realtime;
    wake();
    wait_edge(READY_EDGE + 20);
    // EN rose a quarter period after an edge, so the first active edge is 3/4 period later
    opening = (CLAMP_EDGE - 1) * PERIOD + PERIOD * 3 / 4;
    settling = (READY_EDGE - 1) * PERIOD + PERIOD * 3 / 4;
    check("clamp_delay", clamp_opened - rose == opening,
          $sformatf("%0.2f ns from EN to CLAMP low, expected %0.2f", clamp_opened - rose, opening));
    check("ready_delay", ready_rose - rose == settling,
          $sformatf("%0.2f ns from EN to READY, expected %0.2f", ready_rose - rose, settling));
    expect_levels("woken", 0, 0, 1);
    finish(normal_pd, normal_clamp, normal_ready);

    // EN rising while CLK is high shortens the first low phase of the gated clock
    start("wake_clk_high");
    #(PERIOD / 2);
    drive_en(1'b1);
    bgood = 1'b1;
    wait_edge(READY_EDGE + 20);
    finish(normal_pd, normal_clamp, normal_ready);

    // BGOOD already high through power-down
    start("wake_bgood_early");
    bgood = 1'b1;
    clocks(5);
    drive_en(1'b1);
    wait_edge(READY_EDGE + 20);
    finish(normal_pd, normal_clamp, normal_ready);

    // EN falls during the count, then a whole sequence must follow the next rise
    start("en_drop_before_n1");
    wake();
    high_phase_after(40);
    drive_en(1'b0);
    expect_levels("at_once", 1, 1, 0);
    clocks(10);
    drive_en(1'b1);
    wait_edge(READY_EDGE + 20);
    finish({normal_pd, at_en(1), at_en(0)}, normal_clamp, normal_ready);

    start("en_drop_between");
    wake();
    low_phase_after(120);
    drive_en(1'b0);
    expect_levels("at_once", 1, 1, 0);
    clocks(10);
    drive_en(1'b1);
    wait_edge(READY_EDGE + 20);
    finish({normal_pd, at_en(1), at_en(0)}, {normal_clamp, at_en(1), normal_clamp}, normal_ready);

    start("en_drop_after_ready");
    wake();
    high_phase_after(200);
    drive_en(1'b0);
    expect_levels("at_once", 1, 1, 0);
    clocks(10);
    drive_en(1'b1);
    wait_edge(READY_EDGE + 20);
    finish({normal_pd, at_en(1), at_en(0)}, {normal_clamp, at_en(1), normal_clamp},
           {normal_ready, at_en(0), normal_ready});

    // EN low for exactly one clock, and shorter, between edges and across one
    start("en_low_one_clock");
    wake();
    low_phase_after(200);
    drive_en(1'b0);
    clocks(1);
    drive_en(1'b1);
    wait_edge(READY_EDGE + 20);
    finish({normal_pd, at_en(1), at_en(0)}, {normal_clamp, at_en(1), normal_clamp},
           {normal_ready, at_en(0), normal_ready});

    en_low_pulse("en_low_short_clk_low", 10ns);

    en_low_pulse("en_low_short_clk_high", 60ns);

    en_low_pulse("en_low_short_across_edge", 90ns);

    // EN high for one clock or less from power-down must leave nothing behind
    start("en_high_one_clock");
    bgood = 1'b1;
    drive_en(1'b1);
    clocks(1);
    drive_en(1'b0);
    clocks(20);
    expect_levels("powered_down", 1, 1, 0);
    drive_en(1'b1);
    wait_edge(READY_EDGE + 20);
    finish({at_en(0), at_en(1), normal_pd}, normal_clamp, normal_ready);

    start("en_high_three_clocks");
    bgood = 1'b1;
    drive_en(1'b1);
    clocks(3);
    drive_en(1'b0);
    clocks(20);
    expect_levels("powered_down", 1, 1, 0);
    drive_en(1'b1);
    wait_edge(READY_EDGE + 20);
    finish({at_en(0), at_en(1), normal_pd}, normal_clamp, normal_ready);

    en_high_pulse("en_high_short_clk_low", 2ns);

    en_high_pulse("en_high_short_clk_high", 35ns);

    en_high_pulse("en_high_short_across_edge", 65ns);

    // BGOOD late: the count holds at N1 with CLAMP asserted
    start("bgood_late");
    drive_en(1'b1);
    low_phase_after(150);
    bgood = 1'b1;
    wait_edge(151 + BGOOD_LATENCY + SETTLE + 20);
    finish(normal_pd, at(0, 151 + BGOOD_LATENCY), at(1, 151 + BGOOD_LATENCY + SETTLE));

    start("bgood_just_in_time");
    drive_en(1'b1);
    low_phase_after(CLAMP_EDGE - BGOOD_LATENCY - 1);
    bgood = 1'b1;
    wait_edge(READY_EDGE + 20);
    finish(normal_pd, normal_clamp, normal_ready);

    start("bgood_one_clock_late");
    drive_en(1'b1);
    low_phase_after(CLAMP_EDGE - BGOOD_LATENCY);
    bgood = 1'b1;
    wait_edge(READY_EDGE + 21);
    finish(normal_pd, at(0, CLAMP_EDGE + 1), at(1, READY_EDGE + 1));

    // BGOOD drops during the count, between N1 and N2, and after READY
    start("bgood_drop_before_n1");
    wake();
    low_phase_after(40);
    bgood = 1'b0;
    low_phase_after(50);
    bgood = 1'b1;
    wait_edge(READY_EDGE + 20);
    finish(normal_pd, normal_clamp, normal_ready);

    start("bgood_drop_between");
    wake();
    low_phase_after(120);
    bgood = 1'b0;
    clocks(20);
    expect_levels("clamped", 0, 1, 0);
    low_phase_after(140);
    bgood = 1'b1;
    wait_edge(141 + BGOOD_LATENCY + SETTLE + 20);
    finish(normal_pd, {normal_clamp, at(1, 121 + BGOOD_LATENCY), at(0, 141 + BGOOD_LATENCY)},
           at(1, 141 + BGOOD_LATENCY + SETTLE));

    start("bgood_drop_after_ready");
    wake();
    low_phase_after(200);
    bgood = 1'b0;
    clocks(20);
    expect_levels("clamped", 0, 1, 0);
    low_phase_after(230);
    bgood = 1'b1;
    wait_edge(231 + BGOOD_LATENCY + SETTLE + 20);
    finish(normal_pd, {normal_clamp, at(1, 201 + BGOOD_LATENCY), at(0, 231 + BGOOD_LATENCY)},
           {normal_ready, at(0, 201 + BGOOD_LATENCY), at(1, 231 + BGOOD_LATENCY + SETTLE)});

    // BGOOD glitches: one sampled low costs the whole settling interval, one between edges nothing
    start("bgood_low_short_between_edges");
    wake();
    wait_edge(200);
    #10ns;
    bgood = 1'b0;
    #20ns;
    bgood = 1'b1;
    wait_edge(260);
    finish(normal_pd, normal_clamp, normal_ready);

    start("bgood_low_short_across_edge");
    wake();
    wait_edge(200);
    #90ns;
    bgood = 1'b0;
    #20ns;
    bgood = 1'b1;
    wait_edge(202 + BGOOD_LATENCY + SETTLE + 20);
    finish(normal_pd, {normal_clamp, at(1, 201 + BGOOD_LATENCY), at(0, 202 + BGOOD_LATENCY)},
           {normal_ready, at(0, 201 + BGOOD_LATENCY), at(1, 202 + BGOOD_LATENCY + SETTLE)});

    start("bgood_low_one_clock_between");
    wake();
    low_phase_after(120);
    bgood = 1'b0;
    clocks(1);
    bgood = 1'b1;
    wait_edge(122 + BGOOD_LATENCY + SETTLE + 20);
    finish(normal_pd, {normal_clamp, at(1, 121 + BGOOD_LATENCY), at(0, 122 + BGOOD_LATENCY)},
           at(1, 122 + BGOOD_LATENCY + SETTLE));

    start("bgood_high_short_holding");
    drive_en(1'b1);
    wait_edge(100);
    #90ns;
    bgood = 1'b1;
    #20ns;
    bgood = 1'b0;
    low_phase_after(150);
    bgood = 1'b1;
    wait_edge(151 + BGOOD_LATENCY + SETTLE + 20);
    finish(normal_pd, {at(0, 101 + BGOOD_LATENCY), at(1, 102 + BGOOD_LATENCY),
                       at(0, 151 + BGOOD_LATENCY)}, at(1, 151 + BGOOD_LATENCY + SETTLE));

    // power-down with the clock running and stopped at either level, then a normal wake-up
    start("powerdown_clock");
    clocks(20);
    bgood = 1'b1;
    clocks(5);
    wait (clk === 1'b0);
    clock_on = 1'b0;
    #2us;
    bgood = 1'b0;
    clock_on = 1'b1;
    wait (clk === 1'b1);
    clock_on = 1'b0;
    #2us;
    clock_on = 1'b1;
    clocks(20);
    expect_levels("held", 1, 1, 0);
    expect_log("quiet", {pd_log, clamp_log, ready_log}, "");
    @(negedge clk);
    #(PERIOD / 4);
    wake();
    wait_edge(READY_EDGE + 20);
    finish(normal_pd, normal_clamp, normal_ready);

    // EN rises with the clock stopped; counting starts with the clock
    start("wake_clock_stopped_low");
    wait (clk === 1'b0);
    clock_on = 1'b0;
    #1us;
    drive_en(1'b1);
    bgood = 1'b1;
    #1us;
    expect_levels("waiting", 0, 1, 0);
    clock_on = 1'b1;
    wait_edge(READY_EDGE + 20);
    finish(normal_pd, normal_clamp, normal_ready);

    start("wake_clock_stopped_high");
    wait (clk === 1'b1);
    clock_on = 1'b0;
    #1us;
    drive_en(1'b1);
    bgood = 1'b1;
    #1us;
    expect_levels("waiting", 0, 1, 0);
    clock_on = 1'b1;
    wait_edge(READY_EDGE + 20);
    finish(normal_pd, normal_clamp, normal_ready);

    // CLK stopped with EN high: the state holds, and edges resume the count where it stood
    start("clock_stop_before_n1");
    wake();
    wait_edge(40);
    wait (clk === 1'b1);
    clock_on = 1'b0;
    #5us;
    expect_levels("held", 0, 1, 0);
    clock_on = 1'b1;
    wait_edge(READY_EDGE + 20);
    finish(normal_pd, normal_clamp, normal_ready);

    start("clock_stop_between");
    wake();
    low_phase_after(120);
    clock_on = 1'b0;
    #5us;
    expect_levels("held", 0, 0, 0);
    clock_on = 1'b1;
    wait_edge(READY_EDGE + 20);
    finish(normal_pd, normal_clamp, normal_ready);

    start("clock_stop_after_ready");
    wake();
    high_phase_after(200);
    clock_on = 1'b0;
    #5us;
    expect_levels("held", 0, 0, 1);
    bgood = 1'b0;
    #1us;
    expect_levels("bgood_unsampled", 0, 0, 1);
    clock_on = 1'b1;
    wait_edge(200 + 1 + BGOOD_LATENCY + 10);
    finish(normal_pd, {normal_clamp, at(1, 201 + BGOOD_LATENCY)},
           {normal_ready, at(0, 201 + BGOOD_LATENCY)});

    // EN low and high again with the clock stopped
    start("en_drop_clock_stopped");
    wake();
    high_phase_after(200);
    clock_on = 1'b0;
    #1us;
    drive_en(1'b0);
    expect_levels("at_once", 1, 1, 0);
    #1us;
    drive_en(1'b1);
    #1us;
    expect_levels("waiting", 0, 1, 0);
    clock_on = 1'b1;
    wait_edge(READY_EDGE + 20);
    finish({normal_pd, at_en(1), at_en(0)}, {normal_clamp, at_en(1), normal_clamp},
           {normal_ready, at_en(0), normal_ready});

    scenario = "whole_run";
    check("model", all_samples > 0 && all_mismatches == 0,
          $sformatf("%0d samples, %0d mismatches", all_samples, all_mismatches));
    $display("summary sequencer_tb checks=%0d failures=%0d", checks, failures);
    $finish(0);
  end

endmodule
