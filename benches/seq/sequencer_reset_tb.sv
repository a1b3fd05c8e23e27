// Reset test of the sequencer, from flops that all start unknown and on a switched supply

`timescale 1ns / 10ps

module sequencer_reset_tb;

  localparam realtime PERIOD = 100ns;
  localparam realtime LIMIT = 1ms;

  // switched VDDD: the rail is up RAIL_DELAY after EN rises, its supply-good GOOD_DELAY after
  localparam realtime RAIL_DELAY = 200ns;
  localparam realtime GOOD_DELAY = 500ns;

  // CLAMP_N and READY follow the release of EN and BGOOD by these active edges
  localparam int OPEN_EDGE = 67;
  localparam int READY_EDGE = 130;

  // Two copies see EN and BGOOD directly. The first one's CLK is unknown when EN falls, which
  // gives its gated clock an edge from X to 1, and the second one's CLK is already low, so only
  // the asynchronous reset and the EN gating of the outputs can make its outputs known.
  logic clk;
  logic clock_on = 1'b0;
  logic clock_started = 1'b0;
  logic en;
  logic bgood;
  wire  clk_low_first = clock_started ? clk : 1'b0;

  logic clamp_n, ready;
  logic clamp_n_low, ready_low;

  // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known, so it is
  // applied to vectors instead.
  wire [3:0] outputs = {clamp_n, ready, clamp_n_low, ready_low};

  sequencer dut (
    .clk     (clk),
    .en      (en),
    .bgood   (bgood),
    .clamp_n (clamp_n),
    .ready   (ready)
  );

  sequencer dut_clock_low (
    .clk     (clk_low_first),
    .en      (en),
    .bgood   (bgood),
    .clamp_n (clamp_n_low),
    .ready   (ready_low)
  );

  // analog part of the switched copy: header, supply-good and the thick-oxide gates
  wire rail_up;
  wire supply_good;
  wire en_seq = en & supply_good;

  assign #(RAIL_DELAY, 0) rail_up = en === 1'b1;
  assign #(RAIL_DELAY + GOOD_DELAY, 0) supply_good = en === 1'b1;

  // Icarus resets the flops on an edge of the reset net only, while the cells reset on its
  // level. An unpowered sequencer reads unknown pins, so en_seq low reaches it as an edge from
  // X when the rail comes up, as the level would act in the cells.
  wire  clk_switched = rail_up ? clk : 1'bx;
  wire  en_switched = rail_up ? en_seq : 1'bx;
  wire  bgood_switched = rail_up ? bgood : 1'bx;
  logic clamp_n_pin, ready_pin;

  sequencer dut_switched (
    .clk     (clk_switched),
    .en      (en_switched),
    .bgood   (bgood_switched),
    .clamp_n (clamp_n_pin),
    .ready   (ready_pin)
  );

  // The gates take en_seq rather than EN. From EN rising until the rail is up and en_seq low
  // has reset the flops, the sequencer's outputs are unknown, and EN alone would pass them on.
  wire [1:0] own = rail_up ? {clamp_n_pin, ready_pin} : 2'bxx;
  wire       clamp = !(en_seq & own[1]);
  wire       ready_forced = en_seq & own[0];
  wire [1:0] forced = {clamp, ready_forced};

  // every flop of the switched copy unknown while its rail is down
  wire [10:0] flops = {dut_switched.good_sync, dut_switched.count, dut_switched.open_q,
                       dut_switched.ready_q};

  always @(rail_up)
    if (rail_up !== 1'b1) begin
      force dut_switched.good_sync = 2'bxx;
      force dut_switched.count = 7'bxxxxxxx;
      force dut_switched.open_q = 1'bx;
      force dut_switched.ready_q = 1'bx;
    end else begin
      release dut_switched.good_sync;
      release dut_switched.count;
      release dut_switched.open_q;
      release dut_switched.ready_q;
    end

  always begin
    #(PERIOD / 2);
    if (clock_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
  end

  // the rail's last rise, supply-good's last rise and the count's first move after the rail rose
  realtime rail_rose = -1.0;
  realtime good_rose = -1.0;
  realtime count_moved = -1.0;

  always @(posedge rail_up) begin
    rail_rose = $realtime;
    count_moved = -1.0;
  end

  always @(posedge supply_good) good_rose = $realtime;

  always @(dut_switched.count)
    if (rail_up === 1'b1 && dut_switched.count !== 7'd0 && count_moved < 0)
      count_moved = $realtime;

  realtime clamp_fell;
  realtime ready_rose;

  always @(negedge clamp) clamp_fell = $realtime;
  always @(posedge ready_forced) ready_rose = $realtime;

  // Watching is set by a nonblocking assignment in the step that drives EN low, so the first
  // look comes after that step's continuous assignments. From then on every output change is
  // seen: the direct copies' and the forced CLAMP and READY at all times, and the switched
  // copy's own outputs whenever its rail is up.
  bit    watching = 0;
  int    unknowns = 0;
  int    forced_unknowns = 0;
  int    own_unknowns = 0;
  int    changes = 0;
  string first_unknown;

  always @(outputs, watching)
    if (watching) begin
      changes = changes + 1;
      if ($isunknown(outputs)) begin
        if (first_unknown == "")
          first_unknown = $sformatf(", first at %0.2f ns: CLAMP_N READY %b %b", $realtime,
                                    outputs[3:2], outputs[1:0]);
        unknowns = unknowns + 1;
      end
    end

  always @(forced, watching)
    if (watching && $isunknown(forced)) begin
      if (first_unknown == "")
        first_unknown = $sformatf(", first at %0.2f ns: CLAMP READY %b", $realtime, forced);
      forced_unknowns = forced_unknowns + 1;
    end

  // the rail's rise is seen like EN's first fall, once its step has settled
  bit rail_watching = 0;

  always @(rail_up) rail_watching <= rail_up === 1'b1;

  always @(own, rail_watching, watching)
    if (watching && rail_up === 1'b1 && rail_watching && $isunknown(own)) begin
      if (first_unknown == "")
        first_unknown = $sformatf(", first at %0.2f ns: switched CLAMP_N READY %b", $realtime,
                                  own);
      own_unknowns = own_unknowns + 1;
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
    window_unknowns = unknowns + forced_unknowns + own_unknowns;
    window_changes = changes;
    window_start = $realtime;
    first_unknown = "";
  endtask

  // most_changes bounds the output changes of both direct copies together
  task automatic close_window(input string name, input logic [1:0] levels, input int most_changes);
    int found;
    int moved;
    logic [1:0] forced_levels;

    found = unknowns + forced_unknowns + own_unknowns - window_unknowns;
    moved = changes - window_changes;
    forced_levels = {!(en_seq & levels[1]), en_seq & levels[0]};
    check(name, found == 0 && moved <= most_changes && outputs === {levels, levels}
                && forced === forced_levels,
          $sformatf("%0d unknown outputs in %0.0f ns, %0d changes, ends CLAMP_N READY %b %b, CLAMP READY %b%s",
                    found, $realtime - window_start, moved, outputs[3:2], outputs[1:0], forced,
                    first_unknown));
  endtask

  // the switched copy with its rail up and supply-good still low
  task automatic expect_reset(input string name);
    check(name, rail_up === 1'b1 && en_seq === 1'b0 && flops === 11'd0 && own === 2'b00,
          $sformatf("rail %b en_seq %b, flops %b, own CLAMP_N READY %b", rail_up, en_seq, flops,
                    own));
  endtask

  // the switched copy's wake-up from EN rising a quarter period after an active edge
  task automatic switched_wake(input string name);
    realtime rose;

    @(negedge clk);
    #(PERIOD / 4);
    open_window();
    rose = $realtime;
    en = 1'b1;
    #(RAIL_DELAY + 10ps);
    expect_reset({name, "_rail_up"});
    #(GOOD_DELAY - 20ps);
    expect_reset({name, "_before_good"});
    #(PERIOD * 200);
    check({name, "_count_after_good"}, good_rose - rose == RAIL_DELAY + GOOD_DELAY
                                       && count_moved > good_rose,
          $sformatf("supply-good %0.2f ns and first count %0.2f ns after EN", good_rose - rose,
                    count_moved - rose));
    check({name, "_edges"}, clamp_fell - good_rose == (OPEN_EDGE - 1) * PERIOD + PERIOD * 3 / 4
                            && ready_rose - good_rose == (READY_EDGE - 1) * PERIOD + PERIOD * 3 / 4,
          $sformatf("CLAMP low %0.2f ns and READY %0.2f ns after supply-good",
                    clamp_fell - good_rose, ready_rose - good_rose));
    close_window(name, 2'b11, 4);
  endtask

  initial begin
    fork
      begin
        #LIMIT;
        $display("timeout sequencer_reset_tb at %0.1f ns", $realtime);
        $finish(0);
      end
    join_none

    // before EN is driven, everything is unknown but the forced outputs
    #20ns;
    check("start_unknown", outputs === 4'bx && forced === 2'b10 && flops === 11'bx,
          $sformatf("CLK %b EN %b BGOOD %b, CLAMP_N READY %b %b, CLAMP READY %b", clk, en, bgood,
                    outputs[3:2], outputs[1:0], forced));

    // EN low, the clock and BGOOD still unknown
    open_window();
    en = 1'b0;
    watching <= 1'b1;
    #10ps;
    close_window("en_low", 2'b00, 1);
    open_window();
    #1us;
    close_window("clock_unknown", 2'b00, 0);

    // power-down with the clock running, then stopped low and high; BGOOD is unknown until the end
    open_window();
    clk = 1'b0;
    clock_started = 1'b1;
    clock_on = 1'b1;
    #2us;
    close_window("clock_running", 2'b00, 0);

    open_window();
    wait (clk === 1'b0);
    clock_on = 1'b0;
    #1us;
    close_window("clock_stopped_low", 2'b00, 0);

    open_window();
    clock_on = 1'b1;
    wait (clk === 1'b1);
    clock_on = 1'b0;
    #1us;
    close_window("clock_stopped_high", 2'b00, 0);

    open_window();
    bgood = 1'b0;
    clock_on = 1'b1;
    #1us;
    close_window("bgood_low", 2'b00, 0);

    // wake-up to READY: CLAMP_N rises and READY rises in each copy
    open_window();
    @(negedge clk);
    #(PERIOD / 4);
    en = 1'b1;
    #(PERIOD * 30);
    bgood = 1'b1;
    #(PERIOD * 200);
    close_window("wake", 2'b11, 4);

    // back to power-down with the clock stopped
    open_window();
    wait (clk === 1'b1);
    clock_on = 1'b0;
    #(PERIOD / 4);
    en = 1'b0;
    #1us;
    close_window("powered_down_again", 2'b00, 4);

    // switched supply: BGOOD already high, so supply-good releases the count
    clock_on = 1'b1;
    switched_wake("switched_wake");

    // EN pulses that end before the rail is up and before supply-good
    open_window();
    en = 1'b0;
    #2us;
    en = 1'b1;
    #(RAIL_DELAY / 2);
    en = 1'b0;
    #2us;
    close_window("en_pulse_rail_down", 2'b00, 4);

    open_window();
    en = 1'b1;
    #(RAIL_DELAY + 10ps);
    expect_reset("en_pulse_no_good_rail_up");
    #(GOOD_DELAY / 2);
    en = 1'b0;
    #2us;
    close_window("en_pulse_no_good", 2'b00, 4);

    // BGOOD drop with everything awake
    switched_wake("switched_wake_again");
    open_window();
    bgood = 1'b0;
    #10ps;
    close_window("switched_bgood_low", 2'b00, 4);
    open_window();
    #2us;
    bgood = 1'b1;
    #(PERIOD * 200);
    close_window("switched_bgood_back", 2'b11, 4);

    // EN drop in the middle of the count, then a wake-up with the clock stopped high
    en = 1'b0;
    #2us;
    open_window();
    en = 1'b1;
    #(RAIL_DELAY + GOOD_DELAY + PERIOD * 80);
    en = 1'b0;
    #10ps;
    close_window("en_drop_mid_count", 2'b00, 4);

    open_window();
    wait (clk === 1'b1);
    clock_on = 1'b0;
    #1us;
    en = 1'b1;
    #(RAIL_DELAY + 10ps);
    expect_reset("clock_stopped_high_rail_up");
    #(GOOD_DELAY + 1us);
    check("clock_stopped_high_good", en_seq === 1'b1 && flops === 11'd0 && own === 2'b00,
          $sformatf("en_seq %b, flops %b, own CLAMP_N READY %b", en_seq, flops, own));
    close_window("clock_stopped_high_waiting", 2'b00, 4);
    clock_on = 1'b1;
    #(PERIOD * 200);
    en = 1'b0;
    #1us;

    switched_wake("switched_wake_last");

    check("monitor", changes > 0, $sformatf("%0d output changes seen in all", changes));
    $display("summary sequencer_reset_tb checks=%0d failures=%0d", checks, failures);
    $finish(0);
  end

endmodule
