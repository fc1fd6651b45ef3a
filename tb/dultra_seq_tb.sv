// Self-checking testbench of the wake-up sequencer

`timescale 1ns / 1ps
`default_nettype none

module dultra_seq_tb;
  parameter int PRE_CYCLES = 7;
  parameter int SETTLE_CYCLES = 8;
  parameter int READY_CYCLES = 2;
  parameter int SWITCH_CYCLES = SETTLE_CYCLES;
  parameter int RANDOM_CYCLES = 5000;

  localparam realtime PERIOD = 25.0;
  localparam realtime STEP_DELAY = 1.0;
  localparam realtime CHECK_DELAY = 22.0;
  localparam int REPORT_LIMIT = 20;
  localparam int SEQUENCE_CYCLES = PRE_CYCLES + SETTLE_CYCLES + READY_CYCLES;

  // Time allowed from sw_ok falling to READY low, a few unit delays of the
  // gate netlist
  localparam realtime SWITCH_RESPONSE = 5.0;

  // An input that changes this close to a clock edge may be taken at either
  // edge, so two copies of the model follow the two outcomes.
  localparam realtime WINDOW = 0.5;

  logic clk = 1'b0;
  logic en;
  logic sel;
  logic bias_ok;
  logic sw_ok;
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
    .sw_ok(sw_ok),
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
  logic sw_ok_previous;
  realtime en_changed = -1.0e9;
  realtime sel_changed = -1.0e9;
  realtime bias_ok_changed = -1.0e9;
  realtime sw_ok_changed = -1.0e9;
  realtime sw_ok_fell = -1.0e9;
  realtime awake_changed = -1.0e9;

  always @(awake)
    awake_changed = $realtime;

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

  task automatic drive_sw_ok(logic value);
    sw_ok_previous = sw_ok;
    sw_ok = value;
    sw_ok_changed = $realtime;
  endtask

  task automatic dip_sw_ok(realtime length);
    drive_sw_ok(1'b0);
    #(length) drive_sw_ok(1'b1);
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

  always @(sw_ok)
    if (sw_ok !== 1'b1 && early_model != null) begin
      early_model.switch_failed();
      late_model.switch_failed();
    end

  task automatic restart_models();
    early_live = 1'b1;
    late_live = 1'b1;
  endtask

  task automatic step_model(dultra_seq_model model, realtime edge_time, bit early);
    logic en_at_edge;
    logic bias_ok_at_edge;
    logic sel_at_edge;
    logic sw_ok_at_edge;

    en_at_edge = sampled(en, en_previous, en_changed, edge_time, early);
    bias_ok_at_edge = sampled(bias_ok, bias_ok_previous, bias_ok_changed, edge_time, early);
    sel_at_edge = sampled(sel, sel_previous, sel_changed, edge_time, early);
    sw_ok_at_edge = sampled(sw_ok, sw_ok_previous, sw_ok_changed, edge_time, early);

    if (slept)
      model.sleep();
    if (en_at_edge === 1'b1 && bias_ok_at_edge === 1'b1 && model.gate_open(sel_at_edge === 1'b1))
      model.clock(sel_at_edge === 1'b1, sw_ok_at_edge === 1'b1);

    // A switch test failing just after the edge clears the count made there
    if (sw_ok !== 1'b1)
      model.switch_failed();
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

    // A change of SEL that the sequence never took
    if (awake && $realtime - awake_changed > (SEQUENCE_CYCLES + 6) * PERIOD
        && $realtime - sel_changed > (SEQUENCE_CYCLES + 6) * PERIOD
        && (sel_a !== !sel || sel_b !== sel))
      fail($sformatf("element A %b and B %b while SEL is %b", sel_a, sel_b, sel));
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

  // READY's fall on a failed switch test is asynchronous
  always @(actual) begin
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (actual[bit_index] !== last_level[bit_index]) begin
        if (awake && $realtime - last_change[bit_index] < PERIOD - WINDOW
            && !(bit_index == 0 && actual[0] === 1'b0
                 && $realtime - sw_ok_fell <= SWITCH_RESPONSE))
          fail($sformatf("output bit %0d changed twice within %0.2f ns", bit_index,
                         $realtime - last_change[bit_index]));
        last_change[bit_index] = awake ? $realtime : -1.0e9;
      end
    last_level = actual;
  end

  // Failed switch test
  always @(negedge sw_ok) begin
    sw_ok_fell = $realtime;
    #(SWITCH_RESPONSE);
    if (ready !== 1'b0)
      fail($sformatf("READY high %0.2f ns after sw_ok fell", SWITCH_RESPONSE));
  end

  // Nothing behind the clock gate may toggle while EN is low, nor while READY
  // is high and steady. Up to three edges may pass after a SEL change before
  // READY falls.
  realtime ready_rose = -1.0e9;

  always @(posedge ready)
    ready_rose = $realtime;

  always @(posedge dut.gated_clock) begin
    realtime edge_time;

    edge_time = $realtime;
    if (en === 1'b0)
      fail("gated clock ran while EN was low");
    #0.1;
    if (ready === 1'b1 && edge_time - ready_rose >= PERIOD / 2
        && edge_time - sel_changed > 3 * PERIOD + WINDOW
        && edge_time - sw_ok_changed > SWITCH_RESPONSE
        && edge_time - awake_changed > SWITCH_RESPONSE)
      fail("gated clock ran while READY was steady");
  end

  // Coverage
  int ready_rises = 0;
  int swaps_from_ready = 0;
  int seeds[4] = '{11, 4242, 90125, 31337};
  realtime pulse_widths[3] = '{0.0, PERIOD / 2, 1.5 * PERIOD};

  always @(posedge ready)
    ready_rises++;

  always @(negedge ready)
    if (awake && sw_ok === 1'b1)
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
    drive_sw_ok(1'b1);
    drive_en(1'b1);
    cycles(40);
    #7.0 drive_bias_ok(1'b1);
    cycles(SEQUENCE_CYCLES + 10);
    if (ready !== 1'b1)
      fail("ready did not rise after bias_ok");
  endtask

  task automatic wake(logic element);
    test_name = $sformatf("wake on element %s", element ? "B" : "A");
    go_to_sleep();
    drive_sel(element);
    @(posedge clk);
    #9.0 drive_en(1'b1);
    cycles(SEQUENCE_CYCLES + 4);
    if (ready !== 1'b1)
      fail("ready did not rise");
  endtask

  task automatic random_inputs(int seed, int count);
    int state = seed;

    test_name = $sformatf("random inputs, seed %0d", seed);
    for (int cycle = 0; cycle < count; cycle++) begin
      int offset;
      int dip_length;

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
      if ($unsigned($random(state)) % 150 == 0) begin
        dip_length = 2 + $unsigned($random(state)) % 8;
        if ($unsigned($random(state)) % 2 == 0)
          dip_length = 2 + $unsigned($random(state)) % 300;
        dip_sw_ok(dip_length);
      end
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
      cycles(SEQUENCE_CYCLES + 4);
      restart_models();
      @(posedge clk);
      #(offset) drive_sel(!sel);
      cycles(SEQUENCE_CYCLES + 6);
      check_settled();
    end
  endtask

  task automatic check_settled();
    if (ready !== 1'b1 || sel_a !== !sel || sel_b !== sel)
      fail("not ready on the element that SEL selects");
  endtask

  // SEL changed with the clock stopped, held or as a pulse of the given
  // width, then later EN dropped and raised, then SEL changed again
  task automatic stopped_sel(realtime width, realtime offset);
    string change;

    if (width == 0.0)
      change = "held";
    else
      change = $sformatf("pulsed for %0.1f ns", width);
    test_name = $sformatf("SEL %s %0.2f ns after the clock, clock stopped", change, offset);
    go_to_sleep();
    restart_models();
    drive_sel(offset >= PERIOD / 2);
    @(posedge clk);
    #9.0 drive_en(1'b1);
    cycles(SEQUENCE_CYCLES + 8);
    @(posedge clk);
    #(offset) drive_sel(!sel);
    if (width > 0.0)
      #(width) drive_sel(!sel);
    cycles(SEQUENCE_CYCLES + 6);
    check_settled();

    test_name = $sformatf("SEL %s %0.2f ns after the clock, then EN cycled", change, offset);
    @(posedge clk);
    #5.0 drive_en(1'b0);
    cycles(3);
    restart_models();
    @(posedge clk);
    #9.0 drive_en(1'b1);
    cycles(SEQUENCE_CYCLES + 4);
    check_settled();

    test_name = $sformatf("SEL %s %0.2f ns after the clock, then SEL changed", change, offset);
    @(posedge clk);
    #(offset) drive_sel(!sel);
    cycles(SEQUENCE_CYCLES + 6);
    check_settled();
  endtask

  // sw_ok low for the given time, that many cycles after EN rose or once
  // ready, optionally with a SEL change at the same time
  task automatic switch_dip(string phase, int delay, realtime offset, realtime length,
                            bit swap);
    test_name = $sformatf("sw_ok low %0.1f ns, %0.2f ns after the clock, %s", length,
                          offset, phase);
    if (swap)
      test_name = {test_name, " with a SEL change"};
    go_to_sleep();
    restart_models();
    drive_sel(offset >= PERIOD / 2);
    @(posedge clk);
    #9.0 drive_en(1'b1);
    cycles(delay);
    #(offset);
    if (swap)
      drive_sel(!sel);
    dip_sw_ok(length);
    cycles(SEQUENCE_CYCLES + SWITCH_CYCLES + 6);
    check_settled();
  endtask

  task automatic switch_dips();
    realtime lengths[4] = '{2.0, 4.0, 3.5 * PERIOD, 10.0 * PERIOD};

    for (realtime offset = 0.0; offset < PERIOD; offset += 2.5)
      foreach (lengths[index]) begin
        switch_dip("during pre-charge", 4, offset, lengths[index], 1'b0);
        switch_dip("during ENABLE", PRE_CYCLES + SETTLE_CYCLES + 3, offset, lengths[index], 1'b0);
        switch_dip("while ready", SEQUENCE_CYCLES + 6, offset, lengths[index], 1'b0);
        switch_dip("while ready", SEQUENCE_CYCLES + 6, offset, lengths[index], 1'b1);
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
      cycles(SEQUENCE_CYCLES + 5);
      if (ready !== 1'b1)
        fail("ready did not rise");
    end
  endtask

  initial begin
    foreach (last_change[bit_index])
      last_change[bit_index] = -1.0e9;
    early_model = new(PRE_CYCLES, SETTLE_CYCLES, READY_CYCLES, SWITCH_CYCLES);
    late_model = new(PRE_CYCLES, SETTLE_CYCLES, READY_CYCLES, SWITCH_CYCLES);
    restart_models();

`ifndef GATE_LEVEL
    if (dut.PRE_CYCLES != PRE_CYCLES || dut.SETTLE_CYCLES != SETTLE_CYCLES
        || dut.READY_CYCLES != READY_CYCLES || dut.SWITCH_CYCLES != SWITCH_CYCLES)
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

    foreach (pulse_widths[width_index])
      for (realtime offset = 0.0; offset < PERIOD; offset += 1.25)
        stopped_sel(pulse_widths[width_index], offset);
    switch_dips();

    $display("checked %0d cycles", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule

`default_nettype wire
