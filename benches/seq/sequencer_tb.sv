// Self-checking testbench of the sequencer against its reference model

`timescale 1ns / 10ps

module sequencer_tb;

  localparam int N1 = 64;
  localparam int N2 = 127;
  localparam realtime PERIOD = 100ns;
  localparam realtime LIMIT = 4ms;

  // Edges are counted from the moment EN and BGOOD are both high (the release). An output
  // follows its count by the two synchroniser flops and its own register, so CLAMP_N rises at
  // edge N1 + 3 and READY at edge N2 + 3.
  localparam int OPEN_EDGE = N1 + 3;
  localparam int READY_EDGE = N2 + 3;

  // READY must follow EN within this time when BGOOD comes up to 5 us after EN
  localparam realtime READY_LIMIT = 20us;
  localparam realtime BGOOD_LATEST = 5us;

  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic en;
  logic bgood;

  logic clamp_n, ready;
  logic clamp_n_ref, ready_ref;

  sequencer dut (
    .clk     (clk),
    .en      (en),
    .bgood   (bgood),
    .clamp_n (clamp_n),
    .ready   (ready)
  );

  sequencer_ref #(.N1(N1), .N2(N2)) model (
    .clk     (clk),
    .en      (en),
    .bgood   (bgood),
    .clamp_n (clamp_n_ref),
    .ready   (ready_ref)
  );

  // clock, stopped at whichever level it has
  always begin
    #(PERIOD / 2);
    if (clock_on) clk = ~clk;
  end

  // active edges since EN rose and since the release
  int      en_edges = 0;
  int      edges = 0;
  realtime edge_time = -1.0;
  realtime en_time = -1.0;
  realtime bgood_time = -1.0;
  realtime release_time = -1.0;
  bit      released = 0;
  event    active_edge;

  always @(negedge clk)
    if (en === 1'b1) begin
      en_edges = en_edges + 1;
      if (released) edges = edges + 1;
      edge_time = $realtime;
      -> active_edge;
    end

  // EN and BGOOD change only here, so that the times are set before any output moves
  function automatic void follow_release();
    if (en === 1'b1 && bgood === 1'b1) begin
      if (!released) begin
        released = 1;
        edges = 0;
        release_time = $realtime;
      end
    end else begin
      released = 0;
    end
  endfunction

  task automatic drive_en(input logic value);
    en_time = $realtime;
    if (value) en_edges = 0;
    en = value;
    follow_release();
  endtask

  task automatic drive_bgood(input logic value);
    bgood_time = $realtime;
    bgood = value;
    follow_release();
  endtask

  // Output transitions are tagged "en" at an EN change, "bg" at a BGOOD change, with the edge
  // number since the release at an active edge, and with the time anywhere else.
  string clamp_log, ready_log;

  function automatic string tag();
    if ($realtime == en_time) return "en";
    if ($realtime == bgood_time) return "bg";
    if ($realtime == edge_time && released) return $sformatf("%0d", edges);
    return $sformatf("t%0.2f", $realtime);
  endfunction

  always @(clamp_n) clamp_log = {clamp_log, " ", $sformatf("%b@%s", clamp_n, tag())};
  always @(ready) ready_log = {ready_log, " ", $sformatf("%b@%s", ready, tag())};

  realtime clamp_opened;
  realtime ready_rose;

  always @(posedge clamp_n) clamp_opened = $realtime;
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
        if ({clamp_n, ready} !== {clamp_n_ref, ready_ref}) begin
          all_mismatches = all_mismatches + 1;
          if (mismatches == 0)
            first_mismatch = $sformatf(", first at %0.1f ns: rtl %b%b model %b%b", $realtime,
                                       clamp_n, ready, clamp_n_ref, ready_ref);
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

  // levels are read 10 ps on, after the continuous assignments have followed a change
  task automatic expect_levels(input string name, input logic clamp_n_level,
                               input logic ready_level);
    #10ps;
    check(name, {clamp_n, ready} === {clamp_n_level, ready_level},
          $sformatf("CLAMP_N %b READY %b, expected %b %b", clamp_n, ready, clamp_n_level,
                    ready_level));
  endtask

  task automatic expect_delay(input string name, input realtime got, input realtime expected);
    check(name, got == expected, $sformatf("%0.2f ns, expected %0.2f", got, expected));
  endtask

  // expected transitions, each " value@tag"
  function automatic string at(input logic value, input int edge_number);
    return $sformatf(" %b@%0d", value, edge_number);
  endfunction

  function automatic string at_en(input logic value);
    return $sformatf(" %b@en", value);
  endfunction

  function automatic string at_bg(input logic value);
    return $sformatf(" %b@bg", value);
  endfunction

  // waits, by edges since the release or since EN rose
  task automatic wait_edge(input int number);
    while (!released || edges < number) @(active_edge);
  endtask

  task automatic wait_en_edge(input int number);
    while (en_edges < number) @(active_edge);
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

  task automatic low_phase_after_en(input int number);
    wait_en_edge(number);
    #(PERIOD / 4);
  endtask

  task automatic clocks(input int count);
    #(PERIOD * count);
  endtask

  // scenarios
  task automatic start(input string name);
    drive_en(1'b0);
    drive_bgood(1'b0);
    clock_on = 1'b1;
    clocks(10);
    @(negedge clk);
    #(PERIOD / 4);
    scenario = name;
    clamp_log = "";
    ready_log = "";
    samples = 0;
    mismatches = 0;
    first_mismatch = "";
    clamp_opened = -1.0;
    ready_rose = -1.0;
  endtask

  task automatic finish(input string clamp_expected, input string ready_expected);
    expect_log("clamp_n", clamp_log, clamp_expected);
    expect_log("ready", ready_log, ready_expected);
    check("model", samples > 0 && mismatches == 0,
          $sformatf("%0d samples, %0d mismatches%s", samples, mismatches, first_mismatch));
  endtask

  // EN rises with CLK low, BGOOD follows 30 clocks later
  task automatic wake();
    drive_en(1'b1);
    low_phase_after_en(30);
    drive_bgood(1'b1);
  endtask

  string opened, woken;

  // EN low for 20 ns, offset from a falling edge, after READY
  task automatic en_low_pulse(input string name, input realtime offset);
    start(name);
    wake();
    wait_edge(200);
    #offset;
    drive_en(1'b0);
    #20ns;
    drive_en(1'b1);
    wait_edge(READY_EDGE + 20);
    finish({opened, at_en(0), opened}, {woken, at_en(0), woken});
  endtask

  // EN high for 20 ns from power-down, then a full wake-up
  task automatic en_high_pulse(input string name, input realtime offset);
    start(name);
    drive_bgood(1'b1);
    #offset;
    drive_en(1'b1);
    #20ns;
    drive_en(1'b0);
    clocks(20);
    expect_levels("powered_down", 0, 0);
    drive_en(1'b1);
    wait_edge(READY_EDGE + 20);
    finish(opened, woken);
  endtask

  // BGOOD low for a given time, offset from a falling edge, after READY
  task automatic bgood_low_pulse(input string name, input realtime offset, input realtime width);
    start(name);
    wake();
    wait_edge(200);
    #offset;
    drive_bgood(1'b0);
    expect_levels("at_once", 0, 0);
    #(width - 10ps);
    drive_bgood(1'b1);
    wait_edge(READY_EDGE + 20);
    finish({opened, at_bg(0), opened}, {woken, at_bg(0), woken});
  endtask

  initial begin
    realtime rose;

    opened = at(1, OPEN_EDGE);
    woken = at(1, READY_EDGE);

    fork
      begin
        #LIMIT;
        $display("timeout sequencer_tb at %0.1f ns in %s", $realtime, scenario);
        $finish(0);
      end
    join_none

    #1ns;
    drive_en(1'b0);
    drive_bgood(1'b0);
    #1ns;
    comparing = 1;

    // normal wake-up, BGOOD at the latest time a normal enable allows, with the delays in time
    // as well as in edges; each step comes a quarter period after an edge, so the first active
    // edge after it is 3/4 period later
    start("wake");
    expect_levels("powered_down", 0, 0);
    @(negedge clk);
    #(PERIOD / 4);
    rose = $realtime;
    drive_en(1'b1);
    #BGOOD_LATEST;
    drive_bgood(1'b1);
    expect_levels("clamped", 0, 0);
    wait_edge(READY_EDGE + 20);
    expect_delay("open_after_bgood", clamp_opened - release_time,
                 (OPEN_EDGE - 1) * PERIOD + PERIOD * 3 / 4);
    expect_delay("ready_after_bgood", ready_rose - release_time,
                 (READY_EDGE - 1) * PERIOD + PERIOD * 3 / 4);
    check("ready_after_en", ready_rose - rose <= READY_LIMIT,
          $sformatf("%0.2f ns with BGOOD %0.0f ns after EN, limit %0.0f", ready_rose - rose,
                    release_time - rose, READY_LIMIT));
    expect_levels("woken", 1, 1);
    finish(opened, woken);

    // EN rising while CLK is high shortens the first low phase of the gated clock
    start("wake_clk_high");
    #(PERIOD / 2);
    drive_bgood(1'b1);
    drive_en(1'b1);
    wait_edge(READY_EDGE + 20);
    finish(opened, woken);

    // BGOOD already high through power-down
    start("wake_bgood_early");
    drive_bgood(1'b1);
    clocks(5);
    drive_en(1'b1);
    wait_edge(READY_EDGE + 20);
    finish(opened, woken);

    // BGOOD 20 us after EN: the clamp stays closed for the whole first interval after it
    start("bgood_late");
    drive_en(1'b1);
    low_phase_after_en(199);
    expect_levels("waiting", 0, 0);
    low_phase_after_en(200);
    drive_bgood(1'b1);
    wait_edge(READY_EDGE + 20);
    expect_delay("open_after_bgood", clamp_opened - bgood_time,
                 (OPEN_EDGE - 1) * PERIOD + PERIOD * 3 / 4);
    finish(opened, woken);

    // EN falls during the count, then a whole sequence must follow the next rise
    start("en_drop_before_n1");
    wake();
    high_phase_after(40);
    drive_en(1'b0);
    expect_levels("at_once", 0, 0);
    clocks(10);
    drive_en(1'b1);
    wait_edge(READY_EDGE + 20);
    finish(opened, woken);

    start("en_drop_between");
    wake();
    low_phase_after(100);
    drive_en(1'b0);
    expect_levels("at_once", 0, 0);
    clocks(10);
    drive_en(1'b1);
    wait_edge(READY_EDGE + 20);
    finish({opened, at_en(0), opened}, woken);

    start("en_drop_after_ready");
    wake();
    high_phase_after(200);
    drive_en(1'b0);
    expect_levels("at_once", 0, 0);
    clocks(10);
    drive_en(1'b1);
    wait_edge(READY_EDGE + 20);
    finish({opened, at_en(0), opened}, {woken, at_en(0), woken});

    // EN low for exactly one clock, and shorter, between edges and across one
    start("en_low_one_clock");
    wake();
    low_phase_after(200);
    drive_en(1'b0);
    clocks(1);
    drive_en(1'b1);
    wait_edge(READY_EDGE + 20);
    finish({opened, at_en(0), opened}, {woken, at_en(0), woken});

    en_low_pulse("en_low_short_clk_low", 10ns);

    en_low_pulse("en_low_short_clk_high", 60ns);

    en_low_pulse("en_low_short_across_edge", 90ns);

    // EN high for one clock or less from power-down must leave nothing behind
    start("en_high_one_clock");
    drive_bgood(1'b1);
    drive_en(1'b1);
    clocks(1);
    drive_en(1'b0);
    clocks(20);
    expect_levels("powered_down", 0, 0);
    drive_en(1'b1);
    wait_edge(READY_EDGE + 20);
    finish(opened, woken);

    start("en_high_three_clocks");
    drive_bgood(1'b1);
    drive_en(1'b1);
    clocks(3);
    drive_en(1'b0);
    clocks(20);
    expect_levels("powered_down", 0, 0);
    drive_en(1'b1);
    wait_edge(READY_EDGE + 20);
    finish(opened, woken);

    en_high_pulse("en_high_short_clk_low", 2ns);

    en_high_pulse("en_high_short_clk_high", 35ns);

    en_high_pulse("en_high_short_across_edge", 65ns);

    // BGOOD drops before N1, between N1 and N2, and after READY: both intervals start again
    start("bgood_drop_before_n1");
    wake();
    low_phase_after(40);
    drive_bgood(1'b0);
    clocks(10);
    drive_bgood(1'b1);
    wait_edge(READY_EDGE + 20);
    expect_delay("open_after_bgood", clamp_opened - bgood_time,
                 (OPEN_EDGE - 1) * PERIOD + PERIOD * 3 / 4);
    finish(opened, woken);

    start("bgood_drop_between");
    wake();
    low_phase_after(100);
    drive_bgood(1'b0);
    expect_levels("at_once", 0, 0);
    clocks(20);
    expect_levels("clamped", 0, 0);
    drive_bgood(1'b1);
    wait_edge(READY_EDGE + 20);
    finish({opened, at_bg(0), opened}, woken);

    start("bgood_drop_after_ready");
    wake();
    low_phase_after(200);
    drive_bgood(1'b0);
    expect_levels("at_once", 0, 0);
    clocks(50);
    expect_levels("clamped", 0, 0);
    drive_bgood(1'b1);
    wait_edge(READY_EDGE + 20);
    finish({opened, at_bg(0), opened}, {woken, at_bg(0), woken});

    // BGOOD glitches after READY, down to a few ns between edges
    bgood_low_pulse("bgood_low_3ns_clk_low", 10ns, 3ns);

    bgood_low_pulse("bgood_low_short_clk_low", 10ns, 20ns);

    bgood_low_pulse("bgood_low_short_clk_high", 60ns, 20ns);

    bgood_low_pulse("bgood_low_short_across_edge", 90ns, 20ns);

    bgood_low_pulse("bgood_low_one_clock", 25ns, PERIOD);

    bgood_low_pulse("bgood_low_many_clocks", 25ns, 70 * PERIOD);

    // BGOOD glitches high while EN waits for it: nothing reaches the outputs
    start("bgood_high_short");
    drive_en(1'b1);
    wait_en_edge(100);
    #90ns;
    drive_bgood(1'b1);
    #20ns;
    drive_bgood(1'b0);
    low_phase_after_en(110);
    drive_bgood(1'b1);
    #(PERIOD * 2);
    drive_bgood(1'b0);
    low_phase_after_en(150);
    expect_levels("clamped", 0, 0);
    drive_bgood(1'b1);
    wait_edge(READY_EDGE + 20);
    finish(opened, woken);

    // power-down with the clock running and stopped at either level, then a normal wake-up
    start("powerdown_clock");
    clocks(20);
    drive_bgood(1'b1);
    clocks(5);
    wait (clk === 1'b0);
    clock_on = 1'b0;
    #2us;
    drive_bgood(1'b0);
    clock_on = 1'b1;
    wait (clk === 1'b1);
    clock_on = 1'b0;
    #2us;
    clock_on = 1'b1;
    clocks(20);
    expect_levels("held", 0, 0);
    expect_log("quiet", {clamp_log, ready_log}, "");
    @(negedge clk);
    #(PERIOD / 4);
    wake();
    wait_edge(READY_EDGE + 20);
    finish(opened, woken);

    // EN rises with the clock stopped; counting starts with the clock
    start("wake_clock_stopped_low");
    wait (clk === 1'b0);
    clock_on = 1'b0;
    #1us;
    drive_en(1'b1);
    drive_bgood(1'b1);
    #1us;
    expect_levels("waiting", 0, 0);
    clock_on = 1'b1;
    wait_edge(READY_EDGE + 20);
    finish(opened, woken);

    start("wake_clock_stopped_high");
    wait (clk === 1'b1);
    clock_on = 1'b0;
    #1us;
    drive_en(1'b1);
    drive_bgood(1'b1);
    #1us;
    expect_levels("waiting", 0, 0);
    clock_on = 1'b1;
    wait_edge(READY_EDGE + 20);
    finish(opened, woken);

    // CLK stopped with EN high: the state holds, and edges resume the count where it stood
    start("clock_stop_before_n1");
    wake();
    wait_edge(40);
    wait (clk === 1'b1);
    clock_on = 1'b0;
    #5us;
    expect_levels("held", 0, 0);
    clock_on = 1'b1;
    wait_edge(READY_EDGE + 20);
    finish(opened, woken);

    start("clock_stop_between");
    wake();
    low_phase_after(100);
    clock_on = 1'b0;
    #5us;
    expect_levels("held", 1, 0);
    clock_on = 1'b1;
    wait_edge(READY_EDGE + 20);
    finish(opened, woken);

    // BGOOD drops and returns with the clock stopped high: the outputs fall at once, and the
    // intervals run again once the clock is back
    start("bgood_drop_clock_stopped");
    wake();
    high_phase_after(200);
    clock_on = 1'b0;
    #5us;
    expect_levels("held", 1, 1);
    drive_bgood(1'b0);
    expect_levels("at_once", 0, 0);
    #1us;
    drive_bgood(1'b1);
    #1us;
    expect_levels("waiting", 0, 0);
    clock_on = 1'b1;
    wait_edge(READY_EDGE + 20);
    finish({opened, at_bg(0), opened}, {woken, at_bg(0), woken});

    // EN low and high again with the clock stopped low
    start("en_drop_clock_stopped");
    wake();
    low_phase_after(200);
    clock_on = 1'b0;
    #1us;
    drive_en(1'b0);
    expect_levels("at_once", 0, 0);
    #1us;
    drive_en(1'b1);
    #1us;
    expect_levels("waiting", 0, 0);
    clock_on = 1'b1;
    wait_edge(READY_EDGE + 20);
    finish({opened, at_en(0), opened}, {woken, at_en(0), woken});

    scenario = "whole_run";
    check("model", all_samples > 0 && all_mismatches == 0,
          $sformatf("%0d samples, %0d mismatches", all_samples, all_mismatches));
    $display("summary sequencer_tb checks=%0d failures=%0d", checks, failures);
    $finish(0);
  end

endmodule
