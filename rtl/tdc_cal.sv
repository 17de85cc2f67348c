// Range control and successive-approximation trim of the stage 1 ring.
module tdc_cal #(
  parameter int WAIT_CYCLES      = 8,
  parameter int WINDOW_FINE      = 8,
  parameter int WINDOW_COARSE    = 32,
  // A bit is kept while the count is at most the threshold. Fine: the nominal 111, since the
  // fine steps near the top codes are under 1 %, where three counts more span up to five codes.
  // Coarse: 111 plus half a low-code step (114), which ends within one code of the best code
  // at every corner and crossing swept, with steps of 1.9 to 5.4 % where it lands.
  parameter int THRESHOLD_FINE   = 111,
  parameter int THRESHOLD_COARSE = 114
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       coarse,        // synchronised COARSE
  input  logic       coarse_pin,    // COARSE as it stands, for the bypass reset only
  input  logic       cal_bypass,
  input  logic [4:0] trim_in,
  input  logic       q1,
  input  logic       q0,
  output logic       range_coarse,
  output logic       ring,
  output logic       gate,
  output logic [4:0] trim,
  output logic       ready,
  output logic       retune         // RANGE, TRIM or RING changes at this edge
);

  localparam int TIMER_BITS = $clog2(WAIT_CYCLES + WINDOW_FINE + WINDOW_COARSE + 1);
  localparam int WRAP_BITS  = 10;
  localparam int COUNT_BITS = WRAP_BITS + 2;

  typedef enum logic [2:0] {START, SETTLE, WINDOW, DRAIN, DONE} state_t;

  state_t                  state, state_next;
  logic [TIMER_BITS-1:0]   timer, timer_next;
  logic [2:0]              bit_index, bit_index_next;
  logic                    second, second_next;
  logic [4:0]              code_fine, code_fine_next;
  logic [4:0]              code_coarse, code_coarse_next;
  logic                    range_next;
  logic                    ring_next;
  logic                    gate_next;
  logic [4:0]              trim_next;
  logic [1:0]              state_start, state_start_next;
  logic [WRAP_BITS-1:0]    wraps_start, wraps_start_next;
  logic [WRAP_BITS-1:0]    wraps;
  logic [COUNT_BITS-1:0]   count;
  logic [4:0]              kept;

  // RING DIVIDER WRAPS
  // The divider counts 00, 01, 10, 11, 00 on {Q1, Q0}, so Q1 falls exactly once
  // per wrap from 3 to 0. The counter runs on that edge, asynchronous to clk,
  // and is read only after GATE has been low for two clk cycles.
  always_ff @(negedge q1 or negedge rst_n) begin
    if (!rst_n)
      wraps <= '0;
    else
      wraps <= wraps + 1'b1;
  end

  // The divider is never reset, so the count is taken relative to its state
  // just before the window. This is exact for any start state.
  always_comb
    count = {wraps - wraps_start, 2'b00} + COUNT_BITS'({q1, q0}) - COUNT_BITS'(state_start);

  // NEXT STATE
  always_comb begin
    state_next       = state;
    timer_next       = (timer != 0) ? timer - 1'b1 : timer;
    bit_index_next   = bit_index;
    second_next      = second;
    code_fine_next   = code_fine;
    code_coarse_next = code_coarse;
    range_next       = range_coarse;
    ring_next        = ring;
    gate_next        = gate;
    trim_next        = trim;
    state_start_next = state_start;
    wraps_start_next = wraps_start;
    kept             = trim;

    case (state)
      START: begin
        if (cal_bypass) begin
          state_next = DONE;
        end else begin
          range_next     = coarse;
          ring_next      = 1'b1;
          trim_next      = 5'b10000;
          bit_index_next = 3'd4;
          second_next    = 1'b0;
          timer_next     = TIMER_BITS'(WAIT_CYCLES - 1);
          state_next     = SETTLE;
        end
      end

      SETTLE: begin
        if (timer == 0) begin
          state_start_next = {q1, q0};
          wraps_start_next = wraps;
          gate_next        = 1'b1;
          timer_next       = range_coarse ? TIMER_BITS'(WINDOW_COARSE - 1)
                                          : TIMER_BITS'(WINDOW_FINE - 1);
          state_next       = WINDOW;
        end
      end

      WINDOW: begin
        if (timer == 0) begin
          gate_next  = 1'b0;
          timer_next = TIMER_BITS'(1);
          state_next = DRAIN;
        end
      end

      DRAIN: begin
        if (timer == 0) begin
          if (count > COUNT_BITS'(range_coarse ? THRESHOLD_COARSE : THRESHOLD_FINE))
            kept = trim & ~(5'b00001 << bit_index);

          if (bit_index != 0) begin
            bit_index_next = bit_index - 1'b1;
            trim_next      = kept | (5'b00001 << (bit_index - 1'b1));
            timer_next     = TIMER_BITS'(WAIT_CYCLES - 1);
            state_next     = SETTLE;
          end else begin
            if (range_coarse)
              code_coarse_next = kept;
            else
              code_fine_next = kept;

            if (!second) begin
              second_next    = 1'b1;
              range_next     = !range_coarse;
              trim_next      = 5'b10000;
              bit_index_next = 3'd4;
              timer_next     = TIMER_BITS'(WAIT_CYCLES - 1);
              state_next     = SETTLE;
            end else begin
              state_next = DONE;
            end
          end
        end
      end

      default: ;
    endcase

    // NORMAL OPERATION
    if (state_next == DONE) begin
      if (cal_bypass) begin
        code_fine_next   = trim_in;
        code_coarse_next = trim_in;
      end
      range_next = coarse;
      ring_next  = 1'b0;
      gate_next  = 1'b0;
      trim_next  = coarse ? code_coarse_next : code_fine_next;
    end
  end

  always_comb
    retune = (range_next != range_coarse) || (ring_next != ring) || (trim_next != trim)
          || (state_next == DONE && state != DONE);

  assign ready = (state == DONE);

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    // With the bypass the preloaded code and range are already on the pins during reset,
    // so a bench's operating point holds them and the bias has settled when reset ends.
    if (!rst_n) begin
      state        <= cal_bypass ? DONE : START;
      timer        <= '0;
      bit_index    <= '0;
      second       <= 1'b0;
      code_fine    <= cal_bypass ? trim_in : 5'b00000;
      code_coarse  <= cal_bypass ? trim_in : 5'b00000;
      range_coarse <= cal_bypass & coarse_pin;
      ring         <= 1'b0;
      gate         <= 1'b0;
      trim         <= cal_bypass ? trim_in : 5'b00000;
      state_start  <= '0;
      wraps_start  <= '0;
    end else begin
      state        <= state_next;
      timer        <= timer_next;
      bit_index    <= bit_index_next;
      second       <= second_next;
      code_fine    <= code_fine_next;
      code_coarse  <= code_coarse_next;
      range_coarse <= range_next;
      ring         <= ring_next;
      gate         <= gate_next;
      trim         <= trim_next;
      state_start  <= state_start_next;
      wraps_start  <= wraps_start_next;
    end
  end

`ifdef VERILATOR
  // TRACE
  always_ff @(posedge clk) begin
    if (state == DRAIN && timer == 0)
      $display("tdc_cal: range %s bit %0d trial %05b count %0d %s",
               range_coarse ? "coarse" : "fine", bit_index, trim, count,
               kept == trim ? "kept" : "cleared");
  end
`endif

endmodule
