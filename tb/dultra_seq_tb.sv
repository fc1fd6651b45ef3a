// Self-checking testbench of the wake-up sequencer

`timescale 1ns / 1ps
`default_nettype none

module dultra_seq_tb;
  parameter int PRE_CYCLES = 6;
  parameter int SETTLE_CYCLES = 6;
  parameter int READY_CYCLES = 2;
  parameter int RANDOM_CYCLES = 5000;

  localparam realtime PERIOD = 25.0;
  localparam realtime STEP_DELAY = 1.0;
  localparam realtime CHECK_DELAY = 22.0;
  localparam int REPORT_LIMIT = 20;

  // An input that changes this close to a clock edge may be taken at either
  // edge, so two copies of the model follow the two outcomes.
  localparam realtime WINDOW = 0.5;

  logic clk = 1'b0;
  logic en;
  logic sel;
  logic bias_ok;
  wire bias_on;
  wire pre;
  wire sel_a;
  wire sel_b;
  wire oe;
  wire ready;

  dultra_seq dut (
    .clk(clk),
    .en(en),
    .sel(sel),
    .bias_ok(bias_ok),
    .sw_ok(1'b1),
    .bias_on(bias_on),
    .pre(pre),
    .sel_a(sel_a),
    .sel_b(sel_b),
    .oe(oe),
    .ready(ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  wire [5:0] actual = {bias_on, pre, sel_a, sel_b, oe, ready};
  wire awake = en === 1'b1 && bias_ok === 1'b1;

  int failures = 0;
  int checks = 0;
  int reports = 0;
  string test_name = "power-up";

  task automatic fail(string message);
    failures++;
    if (reports < REPORT_LIMIT)
      $display("FAIL %0.2f ns %s: %s", $realtime, test_name, message);
    else if (reports == REPORT_LIMIT)
      $display("further failures not shown");
    reports++;
  endtask

  // Input history
  logic en_previous;
  logic sel_previous;
  logic bias_ok_previous;
  realtime en_changed = -1.0e9;
  realtime sel_changed = -1.0e9;
  realtime bias_ok_changed = -1.0e9;

  task automatic drive_en(logic value);
    en_previous = en;
    en = value;
    en_changed = $realtime;
  endtask

  task automatic drive_sel(logic value);
    sel_previous = sel;
    sel = value;
    sel_changed = $realtime;
  endtask

  task automatic drive_bias_ok(logic value);
    bias_ok_previous = bias_ok;
    bias_ok = value;
    bias_ok_changed = $realtime;
  endtask

  // Level of an input at a clock edge, with a change inside the window
  // counted before the edge in the early copy and after it in the late one.
  function automatic logic sampled(logic value, logic previous, realtime changed,
                                   realtime edge_time, bit early);
    if (changed > edge_time + WINDOW)
      return previous;
    if (changed >= edge_time - WINDOW)
      return early ? value : previous;
    return value;
  endfunction

  // Reference models
  dultra_seq_model early_model;
  dultra_seq_model late_model;
  bit early_live;
  bit late_live;
  bit slept = 1'b1;

  always @(en or bias_ok)
    if (en !== 1'b1 || bias_ok !== 1'b1)
      slept = 1'b1;

  task automatic restart_models();
    early_live = 1'b1;
    late_live = 1'b1;
  endtask

  task automatic step_model(dultra_seq_model model, realtime edge_time, bit early);
    logic en_at_edge;
    logic bias_ok_at_edge;
    logic sel_at_edge;

    en_at_edge = sampled(en, en_previous, en_changed, edge_time, early);
    bias_ok_at_edge = sampled(bias_ok, bias_ok_previous, bias_ok_changed, edge_time, early);
    sel_at_edge = sampled(sel, sel_previous, sel_changed, edge_time, early);

    if (slept)
      model.sleep();
    if (en_at_edge === 1'b1 && bias_ok_at_edge === 1'b1)
      model.clock(sel_at_edge === 1'b1);
  endtask

  task automatic check_outputs();
    bit [5:0] expected;

    if (!awake) begin
      early_model.sleep();
      late_model.sleep();
    end

    checks++;
    if ($isunknown(actual))
      fail($sformatf("unknown output %b (bias_on pre sel_a sel_b oe ready)", actual));

    expected = late_model.outputs();
    early_live = early_live && actual === early_model.outputs();
    late_live = late_live && actual === expected;

    if (!early_live && !late_live) begin
      if (!$isunknown(actual))
        fail($sformatf("outputs %b, expected %b (bias_on pre sel_a sel_b oe ready)",
                       actual, expected));
      restart_models();
    end
  endtask

  always @(posedge clk) begin
    realtime edge_time;

    edge_time = $realtime;
    #(STEP_DELAY);
    step_model(early_model, edge_time, 1'b1);
    step_model(late_model, edge_time, 1'b0);
    slept = !awake;
    #(CHECK_DELAY - STEP_DELAY) check_outputs();
  end

  // Switch overlap and glitches
  realtime switch_opened = -1.0e9;
  logic [1:0] switches = 2'bxx;
  realtime last_change[6];
  logic [5:0] last_level = 'x;

  always @(sel_a or sel_b) begin
    if (sel_a === 1'b1 && sel_b === 1'b1)
      fail("both elements selected");
    if (sel_a === 1'b0 && sel_b === 1'b0 && (switches[1] === 1'b1 || switches[0] === 1'b1))
      switch_opened = $realtime;
    if ((sel_a === 1'b1 && switches[1] !== 1'b1 || sel_b === 1'b1 && switches[0] !== 1'b1)
        && $realtime - switch_opened < PERIOD - WINDOW)
      fail($sformatf("switch closed %0.2f ns after the other opened", $realtime - switch_opened));
    switches = {sel_a, sel_b};
  end

  always @(actual) begin
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (actual[bit_index] !== last_level[bit_index]) begin
        if (awake && $realtime - last_change[bit_index] < PERIOD - WINDOW)
          fail($sformatf("output bit %0d changed twice within %0.2f ns", bit_index,
                         $realtime - last_change[bit_index]));
        last_change[bit_index] = awake ? $realtime : -1.0e9;
      end
    last_level = actual;
  end

  // Nothing behind the clock gate may toggle while EN is low
  always @(posedge dut.gated_clock)
    if (en === 1'b0)
      fail("gated clock ran while EN was low");

  // Coverage
  int ready_rises = 0;
  int swaps_from_ready = 0;
  int seeds[4] = '{11, 4242, 90125, 31337};

  always @(posedge ready)
    ready_rises++;

  always @(negedge ready)
    if (awake)
      swaps_from_ready++;

  // Tests
  task automatic cycles(int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic go_to_sleep();
    @(posedge clk);
    #5.0 drive_en(1'b0);
    drive_bias_ok(1'b1);
    cycles(3);
  endtask

  // EN high while the supply ramps: bias_ok holds the reset until it rises.
  // The inputs stay unknown for the first nanosecond, as before the supply
  // is up.
  task automatic power_up();
    test_name = "power-up";
    #1.0;
    drive_sel(1'b0);
    drive_bias_ok(1'b0);
    drive_en(1'b1);
    cycles(40);
    #7.0 drive_bias_ok(1'b1);
    cycles(PRE_CYCLES + SETTLE_CYCLES + READY_CYCLES + 10);
    if (ready !== 1'b1)
      fail("ready did not rise after bias_ok");
  endtask

  task automatic wake(logic element);
    test_name = $sformatf("wake on element %s", element ? "B" : "A");
    go_to_sleep();
    drive_sel(element);
    @(posedge clk);
    #9.0 drive_en(1'b1);
    cycles(PRE_CYCLES + SETTLE_CYCLES + READY_CYCLES + 4);
    if (ready !== 1'b1)
      fail("ready did not rise");
  endtask

  task automatic random_inputs(int seed, int count);
    int state = seed;

    test_name = $sformatf("random inputs, seed %0d", seed);
    for (int cycle = 0; cycle < count; cycle++) begin
      int offset;

      @(posedge clk);
      offset = 2 + $unsigned($random(state)) % 14;
      #(offset);
      if (en === 1'b1 && $unsigned($random(state)) % 60 == 0)
        drive_en(1'b0);
      else if (en !== 1'b1 && $unsigned($random(state)) % 8 == 0)
        drive_en(1'b1);
      if (bias_ok === 1'b1 && $unsigned($random(state)) % 300 == 0)
        drive_bias_ok(1'b0);
      else if (bias_ok !== 1'b1 && $unsigned($random(state)) % 4 == 0)
        drive_bias_ok(1'b1);
      if ($unsigned($random(state)) % 25 == 0)
        drive_sel(!sel);
    end
  endtask

  // SEL edge swept across the clock period while ready
  task automatic sweep_sel(realtime step);
    for (realtime offset = 0.0; offset < PERIOD; offset += step) begin
      test_name = $sformatf("SEL edge %0.2f ns after the clock", offset);
      go_to_sleep();
      drive_sel(offset >= PERIOD / 2);
      @(posedge clk);
      #5.0 drive_en(1'b1);
      cycles(PRE_CYCLES + SETTLE_CYCLES + READY_CYCLES + 4);
      restart_models();
      @(posedge clk);
      #(offset) drive_sel(!sel);
      cycles(PRE_CYCLES + SETTLE_CYCLES + READY_CYCLES + 6);
      if (ready !== 1'b1 || sel_a !== !sel || sel_b !== sel)
        fail("did not return to ready on the new element");
    end
  endtask

  // EN edge swept across the clock period, so the clock gate opens anywhere
  task automatic sweep_en(realtime step);
    for (realtime offset = 0.0; offset < PERIOD; offset += step) begin
      test_name = $sformatf("EN edge %0.2f ns after the clock", offset);
      go_to_sleep();
      drive_sel(offset < PERIOD / 2);
      restart_models();
      @(posedge clk);
      #(offset) drive_en(1'b1);
      cycles(PRE_CYCLES + SETTLE_CYCLES + READY_CYCLES + 5);
      if (ready !== 1'b1)
        fail("ready did not rise");
    end
  endtask

  initial begin
    foreach (last_change[bit_index])
      last_change[bit_index] = -1.0e9;
    early_model = new(PRE_CYCLES, SETTLE_CYCLES, READY_CYCLES);
    late_model = new(PRE_CYCLES, SETTLE_CYCLES, READY_CYCLES);
    restart_models();

`ifndef GATE_LEVEL
    if (dut.PRE_CYCLES != PRE_CYCLES || dut.SETTLE_CYCLES != SETTLE_CYCLES
        || dut.READY_CYCLES != READY_CYCLES)
      fail("the bench's counts differ from the design's");
`endif

    power_up();
    wake(1'b0);
    wake(1'b1);

    ready_rises = 0;
    swaps_from_ready = 0;
    foreach (seeds[index])
      random_inputs(seeds[index], RANDOM_CYCLES);
    test_name = "random coverage";
    if (ready_rises < 100 || swaps_from_ready < 20)
      fail($sformatf("ready rose %0d times and fell awake %0d times", ready_rises,
                     swaps_from_ready));
    $display("random inputs: ready rose %0d times and fell awake %0d times", ready_rises,
             swaps_from_ready);

    sweep_sel(0.25);
    sweep_en(0.25);

    $display("checked %0d cycles", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule

`default_nettype wire
