// The wake-up sequencer of DULTRA holds itself in reset while EN or bias_ok is
// low and releases through two flops. It then turns the bias on with the
// selected element and pre-charge, drops pre-charge after PRE_CYCLES, enables
// the output SETTLE_CYCLES later and raises READY READY_CYCLES after that, and
// a change of the synchronised SEL reruns this from a one-cycle break on the
// new element. READY also falls at once while the live switch test sw_ok is
// low, and rises again only after SWITCH_CYCLES gated cycles with it high. The
// clock is gated off while READY is high and no pin change is pending, so no
// flop toggles while the macro receives.

`default_nettype none

module dultra_seq #(
  parameter int PRE_CYCLES = 7,
  parameter int SETTLE_CYCLES = 8,
  parameter int READY_CYCLES = 2,
  parameter int SWITCH_CYCLES = SETTLE_CYCLES
) (
  input  wire  clk,
  input  wire  en,
  input  wire  sel,
  input  wire  bias_ok,
  input  wire  sw_ok,
  output wire  bias_on,
  output wire  pre,
  output wire  sel_a,
  output wire  sel_b,
  output wire  oe,
  output wire  ready
);

  localparam int LONGEST = (PRE_CYCLES > SETTLE_CYCLES)
                         ? ((PRE_CYCLES > READY_CYCLES) ? PRE_CYCLES : READY_CYCLES)
                         : ((SETTLE_CYCLES > READY_CYCLES) ? SETTLE_CYCLES : READY_CYCLES);
  localparam int COUNT_BITS = (LONGEST > 1) ? $clog2(LONGEST) : 1;
  localparam int SWITCH_BITS = $clog2(SWITCH_CYCLES + 1);

  if (PRE_CYCLES < 1 || SETTLE_CYCLES < 1 || READY_CYCLES < 1) begin : count_check
    $error("dultra_seq: every count must be at least 1");
  end

  // With one cycle the release of the switch test could set READY at the
  // same edge, and READY's flop would then see a recovery violation.
  if (SWITCH_CYCLES < 2) begin : switch_count_check
    $error("dultra_seq: the switch test needs at least 2 cycles");
  end

  typedef enum logic [2:0] {
    IDLE,
    SWAP,
    PRECHARGE,
    SETTLE,
    ENABLE,
    READY
  } state_t;

  state_t state, state_next;
  logic [COUNT_BITS-1:0] count, count_next;
  logic selected, selected_next;
  logic ready_q;

  // Synchronised pins
  // A new pin gets an index here, its bit in pins and its registered state.
  localparam int SEL_PIN = 0;
  localparam int PINS = 1;

  wire [PINS-1:0] pins;
  wire [PINS-1:0] registered;
  assign pins[SEL_PIN] = sel;
  assign registered[SEL_PIN] = selected;

  // Clock gate
  // The pins count as a stage, so that a change made with the clock stopped
  // opens the gate, and the gate stays open until the registered state has
  // caught up with every stage. A failed switch test and its recovery count
  // keep READY low, so they hold the gate open through READY. SEL and sw_ok
  // reach the enable without a clock, so an edge can be cut short. That is
  // harmless because every flop but the first pin stage then loads its own
  // value or is held in reset.
  wire awake = en & bias_ok;
  logic [1:0] reset_sync;
  logic [1:0][PINS-1:0] pin_sync;
  wire gated_clock;

  wire pins_pending = |((pins ^ registered) | (pin_sync[0] ^ registered)
                        | (pin_sync[1] ^ registered));
  wire gate_enable = en & (!ready_q | !bias_ok | pins_pending);

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK(clk),
    .GATE(gate_enable),
    .GCLK(gated_clock)
  );

  // Reset and pin synchronisers
  always_ff @(posedge gated_clock or negedge awake) begin
    if (!awake) begin
      reset_sync <= 2'b00;
      pin_sync <= '0;
    end else begin
      reset_sync <= {reset_sync[0], 1'b1};
      pin_sync <= {pin_sync[0], pins};
    end
  end

  wire running = reset_sync[1];
  wire select = pin_sync[1][SEL_PIN];

  // Sequence
  always_comb begin
    state_next = state;
    count_next = count + 1'b1;
    selected_next = selected;

    case (state)
      IDLE, SWAP: begin
        state_next = PRECHARGE;
        selected_next = select;
      end
      PRECHARGE: if (count == COUNT_BITS'(PRE_CYCLES - 1)) state_next = SETTLE;
      SETTLE:    if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) state_next = ENABLE;
      ENABLE:    if (count == COUNT_BITS'(READY_CYCLES - 1)) state_next = READY;
      READY:     count_next = count;
      default:   state_next = IDLE;
    endcase

    // A new element restarts the sequence from the break
    if (state != IDLE && state != SWAP && select != selected)
      state_next = SWAP;

    if (state_next != state)
      count_next = '0;
  end

  // Switch test recovery
  // sw_ok releases the count at any phase of the clock. Only bit 0 can change
  // at the first edge after, and READY's flop then loads 0, so a late release
  // costs one count and nothing else.
  wire switch_running = running & sw_ok;
  logic [SWITCH_BITS-1:0] switch_count;
  wire switch_done = switch_count == SWITCH_BITS'(SWITCH_CYCLES);
  wire switch_done_next = switch_done || switch_count == SWITCH_BITS'(SWITCH_CYCLES - 1);

  always_ff @(posedge gated_clock or negedge switch_running) begin
    if (!switch_running) begin
      switch_count <= '0;
      ready_q <= 1'b0;
    end else begin
      if (!switch_done)
        switch_count <= switch_count + 1'b1;
      ready_q <= state_next == READY && switch_done_next;
    end
  end

  // Registered outputs
  wire connect_next = state_next != IDLE && state_next != SWAP;
  logic bias_on_q;
  logic pre_q;
  logic sel_a_q;
  logic sel_b_q;
  logic oe_q;

  always_ff @(posedge gated_clock or negedge running) begin
    if (!running) begin
      state <= IDLE;
      count <= '0;
      selected <= 1'b0;
      bias_on_q <= 1'b0;
      pre_q <= 1'b0;
      sel_a_q <= 1'b0;
      sel_b_q <= 1'b0;
      oe_q <= 1'b0;
    end else begin
      state <= state_next;
      count <= count_next;
      selected <= selected_next;
      bias_on_q <= 1'b1;
      pre_q <= state_next == PRECHARGE;
      sel_a_q <= connect_next && !selected_next;
      sel_b_q <= connect_next && selected_next;
      oe_q <= state_next == ENABLE || state_next == READY;
    end
  end

  // Output drivers
  // Kit buffers are placed here so that the flops see only their own loads
  // and the analog control lines get sharp edges.
  sky130_fd_sc_hd__buf_2 bias_on_driver (.A(bias_on_q), .X(bias_on));
  sky130_fd_sc_hd__buf_2 pre_driver (.A(pre_q), .X(pre));
  sky130_fd_sc_hd__buf_2 sel_a_driver (.A(sel_a_q), .X(sel_a));
  sky130_fd_sc_hd__buf_2 sel_b_driver (.A(sel_b_q), .X(sel_b));
  sky130_fd_sc_hd__buf_2 oe_driver (.A(oe_q), .X(oe));
  sky130_fd_sc_hd__buf_2 ready_driver (.A(ready_q), .X(ready));

endmodule

`default_nettype wire
