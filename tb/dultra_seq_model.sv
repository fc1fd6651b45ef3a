// Reference model of the wake-up sequence, one gated clock edge at a time

class dultra_seq_model;
  int pre_cycles;
  int settle_cycles;
  int ready_cycles;
  int switch_cycles;

  // Edges seen since the reset was last asserted, and SEL as sampled at the
  // last two of them
  int edges;
  bit sel_last;
  bit sel_before_last;

  // The element in use, when its sequence started, and the edge of a break
  bit element;
  int start_edge;
  int break_edge;

  // Edges counted with the switch test passing since it last failed
  int switch_count;

  function new(int pre_cycles, int settle_cycles, int ready_cycles, int switch_cycles);
    this.pre_cycles = pre_cycles;
    this.settle_cycles = settle_cycles;
    this.ready_cycles = ready_cycles;
    this.switch_cycles = switch_cycles;
    sleep();
  endfunction

  function void sleep();
    edges = 0;
    sel_last = 0;
    sel_before_last = 0;
    element = 0;
    start_edge = -1;
    break_edge = -1;
    switch_count = 0;
  endfunction

  // A failing switch test clears the count at once, between edges too
  function void switch_failed();
    switch_count = 0;
  endfunction

  // Whether the clock gate passes the next edge, with SEL as it is at that
  // edge. It closes only while READY is high and SEL, both its stages and the
  // element agree.
  function bit gate_open(bit sel_now);
    bit [5:0] levels;

    levels = outputs();
    return !levels[0] || sel_now != element || sel_last != element
           || sel_before_last != element;
  endfunction

  // One rising edge of the gated clock while EN and bias_ok are both high.
  // The first two edges only release the reset synchroniser, and SEL reaches
  // the sequence two edges after it was sampled.
  function void clock(bit sel_now, bit switch_passing);
    bit synchronised;

    synchronised = sel_before_last;
    sel_before_last = sel_last;
    sel_last = sel_now;
    edges++;

    if (edges < 3)
      return;

    if (switch_passing && switch_count < switch_cycles)
      switch_count++;

    if (edges == 3 || break_edge == edges - 1) begin
      element = synchronised;
      start_edge = edges;
      break_edge = -1;
    end else if (synchronised != element) begin
      break_edge = edges;
    end
  endfunction

  // Expected {bias_on, pre, sel_a, sel_b, oe, ready}
  function bit [5:0] outputs();
    int age;

    if (edges < 3)
      return 6'b000000;
    if (break_edge == edges)
      return 6'b100000;

    age = edges - start_edge;
    return {1'b1,
            age < pre_cycles,
            !element,
            element,
            age >= pre_cycles + settle_cycles,
            age >= pre_cycles + settle_cycles + ready_cycles
              && switch_count >= switch_cycles};
  endfunction
endclass
