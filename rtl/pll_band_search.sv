module pll_band_search
  import pll_ctrl_pkg::*;
(
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     idle,
  input  logic                     start,
  input  logic                     window_long,
  input  logic [FB_COUNT_BITS-1:0] edges,
  output logic [BAND_BITS-1:0]     code,
  output logic                     done,
  output logic                     fail
);

  typedef enum logic [1:0] {
    SEARCH_IDLE,
    SEARCH_SETTLE,
    SEARCH_COUNT,
    SEARCH_DONE
  } search_state_t;

  localparam logic [BAND_BITS-1:0] LAST = BAND_BITS'(BAND_UNITS);

  search_state_t                 state_q, state_d;
  logic [BAND_BITS-1:0]          kept_q, kept_d;
  logic [BAND_BITS-1:0]          trial_q, trial_d;
  logic [1:0]                    bit_q, bit_d;
  logic [WINDOW_COUNT_BITS-1:0]  timer_q, timer_d;
  logic [WINDOW_COUNT_BITS-1:0]  count_q, count_d;
  logic                          recount_q, recount_d;
  logic                          done_d;
  logic                          fail_q, fail_d;
  logic [WINDOW_COUNT_BITS-1:0]  window;
  logic [WINDOW_COUNT_BITS-1:0]  pull;
  logic [WINDOW_COUNT_BITS:0]    total;
  logic [WINDOW_COUNT_BITS-1:0]  count_end;
  logic                          keep;
  logic [BAND_BITS-1:0]          kept_next;

  always_comb begin
    window = window_long ? WINDOW_COUNT_BITS'(WINDOW_CYCLES_LONG) : WINDOW_COUNT_BITS'(WINDOW_CYCLES);
    pull   = window_long ? WINDOW_COUNT_BITS'(PULL_COUNTS_LONG) : WINDOW_COUNT_BITS'(PULL_COUNTS);

    // saturating window count, including this cycle's edges
    total     = {1'b0, count_q} + (WINDOW_COUNT_BITS+1)'(edges);
    count_end = total[WINDOW_COUNT_BITS] ? '1 : total[WINDOW_COUNT_BITS-1:0];

    keep      = count_end >= window;
    kept_next = keep ? trial_q : kept_q;

    state_d   = state_q;
    kept_d    = kept_q;
    trial_d   = trial_q;
    bit_d     = bit_q;
    timer_d   = timer_q;
    count_d   = count_q;
    recount_d = recount_q;
    done_d    = 1'b0;
    fail_d    = fail_q;

    unique case (state_q)
      SEARCH_IDLE: begin
        if (start) begin
          state_d   = SEARCH_SETTLE;
          kept_d    = '0;
          bit_d     = 2'(SEARCH_STEPS - 1);
          trial_d   = BAND_BITS'(1) << (SEARCH_STEPS - 1);
          timer_d   = '0;
          recount_d = 1'b0;
          fail_d    = 1'b0;
        end
      end

      SEARCH_SETTLE: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == WINDOW_COUNT_BITS'(SEARCH_SETTLE_CYCLES - 1)) begin
          state_d = SEARCH_COUNT;
          timer_d = '0;
          count_d = '0;
        end
      end

      SEARCH_COUNT: begin
        timer_d = timer_q + 1'b1;
        count_d = count_end;
        if (timer_q == window - 1'b1) begin
          timer_d = '0;
          state_d = SEARCH_SETTLE;
          if (recount_q) begin
            // code 0 counted again: fail only when short by more than the band can pull up
            state_d = SEARCH_DONE;
            done_d  = 1'b1;
            fail_d  = count_end < window - pull;
          end else if (bit_q != '0) begin
            kept_d  = kept_next;
            bit_d   = bit_q - 1'b1;
            trial_d = kept_next | (BAND_BITS'(1) << (bit_q - 1'b1));
          end else if (kept_next == '0) begin
            // no step has counted code 0
            kept_d    = '0;
            trial_d   = '0;
            recount_d = 1'b1;
          end else begin
            // at code 15 the last step counted the slowest band itself
            state_d = SEARCH_DONE;
            kept_d  = kept_next;
            trial_d = kept_next;
            done_d  = 1'b1;
            fail_d  = kept_next == LAST && count_end > window + pull;
          end
        end
      end

      SEARCH_DONE: ;

      default: state_d = SEARCH_IDLE;
    endcase

    if (idle && !start) begin
      state_d   = SEARCH_IDLE;
      trial_d   = BAND_BITS'(BAND_MID_CODE);
      recount_d = 1'b0;
      fail_d    = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q   <= SEARCH_IDLE;
      kept_q    <= '0;
      trial_q   <= BAND_BITS'(BAND_MID_CODE);
      bit_q     <= '0;
      timer_q   <= '0;
      count_q   <= '0;
      recount_q <= 1'b0;
      fail_q    <= 1'b0;
    end else begin
      state_q   <= state_d;
      kept_q    <= kept_d;
      trial_q   <= trial_d;
      bit_q     <= bit_d;
      timer_q   <= timer_d;
      count_q   <= count_d;
      recount_q <= recount_d;
      fail_q    <= fail_d;
    end
  end

  assign code = trial_q;
  assign done = done_d;
  assign fail = fail_d;

endmodule
