module pll_seq
  import pll_ctrl_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       tail_override,
  input  logic       band_override,
  input  logic       amp_done,
  input  logic       amp_fail,
  input  logic       search_done,
  input  logic       search_fail,
  output seq_state_t state,
  output logic       amp_start,
  output logic       search_start,
  output logic       div_resend,
  output logic       wait_done,
  output logic       hold,
  output logic       cp_en,
  output logic       cal_fail
);

  seq_state_t state_q, state_d;
  seq_state_t after_amp;
  logic [5:0] timer_q, timer_d;
  logic       amp_start_d;
  logic       search_start_d;
  logic       div_resend_q, div_resend_d;
  logic       hold_q, hold_d;
  logic       cp_en_q, cp_en_d;
  logic       cal_fail_q, cal_fail_d;

  always_comb begin
    state_d        = state_q;
    timer_d        = timer_q;
    amp_start_d    = 1'b0;
    search_start_d = 1'b0;
    div_resend_d   = 1'b0;
    cal_fail_d     = cal_fail_q;
    after_amp      = SEQ_SEARCH;
    if (band_override) after_amp = SEQ_RUN;

    unique case (state_q)
      SEQ_WAIT: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == 6'(START_WAIT_CYCLES - 1)) begin
          timer_d        = '0;
          div_resend_d   = 1'b1;
          state_d        = SEQ_AMP;
          if (tail_override) state_d = after_amp;
          amp_start_d    = !tail_override;
          search_start_d = tail_override && !band_override;
        end
      end

      SEQ_AMP: begin
        if (amp_done) begin
          cal_fail_d     = cal_fail_q | amp_fail;
          state_d        = after_amp;
          search_start_d = !band_override;
        end
      end

      SEQ_SEARCH: begin
        if (search_done) begin
          cal_fail_d = cal_fail_q | search_fail;
          state_d    = SEQ_RUN;
        end
      end

      SEQ_RUN: ;

      default: state_d = SEQ_WAIT;
    endcase

    if (restart) begin
      state_d    = SEQ_WAIT;
      timer_d    = '0;
      cal_fail_d = 1'b0;
    end

    // the loop acquires whether or not a calibration failed, one cycle after the last code reaches the bank
    hold_d  = state_q != SEQ_RUN;
    cp_en_d = state_q == SEQ_RUN;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q        <= SEQ_WAIT;
      timer_q        <= '0;
      div_resend_q   <= 1'b0;
      hold_q         <= 1'b1;
      cp_en_q        <= 1'b0;
      cal_fail_q     <= 1'b0;
    end else begin
      state_q        <= state_d;
      timer_q        <= timer_d;
      div_resend_q   <= div_resend_d;
      hold_q         <= hold_d;
      cp_en_q        <= cp_en_d;
      cal_fail_q     <= cal_fail_d;
    end
  end

  assign state        = state_q;
  assign amp_start    = amp_start_d;
  assign search_start = search_start_d;
  assign div_resend   = div_resend_q;
  assign wait_done    = div_resend_d;
  assign hold         = hold_q;
  assign cp_en        = cp_en_q;
  assign cal_fail     = cal_fail_q;

endmodule
