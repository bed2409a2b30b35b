module pll_amp_cal
  import pll_ctrl_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 idle,
  input  logic                 start,
  input  logic                 amp_ok,
  input  logic [2:0]           margin,
  input  logic                 locked,
  output logic [TAIL_BITS-1:0] tail,
  output logic                 done,
  output logic                 fail
);

  typedef enum logic [1:0] {
    AMP_IDLE,
    AMP_STEP,
    AMP_TRACK
  } amp_state_t;

  localparam logic [TAIL_BITS-1:0] FULL = TAIL_BITS'(TAIL_FULL_CODE);

  amp_state_t           state_q, state_d;
  logic [TAIL_BITS-1:0] tail_q, tail_d;
  logic [TAIL_BITS-1:0] best_q, best_d;
  logic [2:0]           bit_q, bit_d;
  logic [3:0]           timer_q, timer_d;
  logic                 done_d;
  logic                 fail_q, fail_d;
  logic [TAIL_BITS-1:0] best_next;
  logic [TAIL_BITS:0]   with_margin;

  always_comb begin
    state_d = state_q;
    tail_d  = tail_q;
    best_d  = best_q;
    bit_d   = bit_q;
    timer_d = timer_q;
    done_d  = 1'b0;
    fail_d  = fail_q;

    best_next   = amp_ok ? tail_q : best_q;
    with_margin = {1'b0, best_next} + {3'b000, margin};

    unique case (state_q)
      AMP_IDLE: begin
        // amp_ok low after the full-scale wait means no code reaches the target
        if (start) begin
          state_d = AMP_STEP;
          best_d  = FULL;
          bit_d   = 3'(AMP_STEPS - 1);
          tail_d  = FULL & ~(TAIL_BITS'(1) << (AMP_STEPS - 1));
          timer_d = '0;
          fail_d  = !amp_ok;
        end
      end

      AMP_STEP: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == 4'(AMP_SETTLE_CYCLES - 1)) begin
          timer_d = '0;
          best_d  = best_next;
          if (bit_q == '0) begin
            state_d = AMP_TRACK;
            tail_d  = with_margin[TAIL_BITS] ? FULL : with_margin[TAIL_BITS-1:0];
            done_d  = 1'b1;
          end else begin
            bit_d  = bit_q - 1'b1;
            tail_d = best_next & ~(TAIL_BITS'(1) << (bit_q - 1'b1));
          end
        end
      end

      AMP_TRACK: begin
        // raise one code whenever the swing falls in lock, never lower it here
        if (timer_q != '0) timer_d = timer_q - 1'b1;
        else if (locked && !amp_ok && tail_q != FULL) begin
          tail_d  = tail_q + 1'b1;
          timer_d = 4'(AMP_SETTLE_CYCLES - 1);
        end
      end

      default: state_d = AMP_IDLE;
    endcase

    if (idle && !start) begin
      state_d = AMP_IDLE;
      tail_d  = FULL;
      timer_d = '0;
      fail_d  = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q <= AMP_IDLE;
      tail_q  <= FULL;
      best_q  <= FULL;
      bit_q   <= '0;
      timer_q <= '0;
      fail_q  <= 1'b0;
    end else begin
      state_q <= state_d;
      tail_q  <= tail_d;
      best_q  <= best_d;
      bit_q   <= bit_d;
      timer_q <= timer_d;
      fail_q  <= fail_d;
    end
  end

  assign tail = tail_q;
  assign done = done_d;
  assign fail = fail_q;

endmodule
