// The wake-up sequencer of DULTRA runs on a clock gated by EN, and holds
// itself in reset while EN or bias_ok is low, releasing through two flops.
// Out of reset it turns the bias on with the selected element and pre-charge,
// drops pre-charge after PRE_CYCLES, enables the output SETTLE_CYCLES later
// and raises ready READY_CYCLES after that. A change of the synchronised SEL
// drops ready and the output, opens both switches for a cycle and runs
// pre-charge and release again on the new element.

`default_nettype none

module dultra_seq #(
  parameter int PRE_CYCLES = 6,
  parameter int SETTLE_CYCLES = 6,
  parameter int READY_CYCLES = 2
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

  if (PRE_CYCLES < 1 || SETTLE_CYCLES < 1 || READY_CYCLES < 1) begin : count_check
    $error("dultra_seq: every count must be at least 1");
  end

  typedef enum logic [2:0] {
    IDLE,
    SWAP,
    PRECHARGE,
    SETTLE,
    ENABLE,
    READY
  } state_t;

  // Clock gate
  wire gated_clock;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK(clk),
    .GATE(en),
    .GCLK(gated_clock)
  );

  // Reset and select synchronisers
  wire awake = en & bias_ok;
  logic [1:0] reset_sync;
  logic [1:0] select_sync;

  always_ff @(posedge gated_clock or negedge awake) begin
    if (!awake) begin
      reset_sync <= 2'b00;
      select_sync <= 2'b00;
    end else begin
      reset_sync <= {reset_sync[0], 1'b1};
      select_sync <= {select_sync[0], sel};
    end
  end

  wire running = reset_sync[1];
  wire select = select_sync[1];

  // Sequence
  state_t state, state_next;
  logic [COUNT_BITS-1:0] count, count_next;
  logic selected, selected_next;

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

  // Registered outputs
  wire connect_next = state_next != IDLE && state_next != SWAP;
  logic bias_on_q;
  logic pre_q;
  logic sel_a_q;
  logic sel_b_q;
  logic oe_q;
  logic ready_q;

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
      ready_q <= 1'b0;
    end else begin
      state <= state_next;
      count <= count_next;
      selected <= selected_next;
      bias_on_q <= 1'b1;
      pre_q <= state_next == PRECHARGE;
      sel_a_q <= connect_next && !selected_next;
      sel_b_q <= connect_next && selected_next;
      oe_q <= state_next == ENABLE || state_next == READY;
      ready_q <= state_next == READY;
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
