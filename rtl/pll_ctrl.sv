module pll_ctrl
  import pll_ctrl_pkg::*;
(
  input  logic                  clk_logic,
  input  logic                  fb_half,
  input  logic                  rst_n,
  input  logic                  amp_ok,
  input  logic                  reg_req,
  input  logic                  reg_write,
  input  logic [3:0]            reg_addr,
  input  logic [7:0]            reg_data,
  output logic                  reg_ack,
  output logic [7:0]            reg_rdata,
  output logic [BAND_UNITS-1:0] band,
  output logic [TAIL_BITS-1:0]  tail,
  output logic                  hold,
  output logic                  cp_en,
  output logic [1:0]            div_sel,
  output logic                  div_req,
  output logic [1:0]            swing_sel,
  output logic                  lock,
  output logic                  lol,
  output logic                  cal_fail
);

  // reset release in each clock domain
  logic logic_rst_n;
  logic fb_rst_n;

  pll_sync u_sync_rst (
    .clk  (clk_logic),
    .rst_n(rst_n),
    .d    (1'b1),
    .q    (logic_rst_n)
  );

  pll_sync u_sync_rst_fb (
    .clk  (fb_half),
    .rst_n(rst_n),
    .d    (1'b1),
    .q    (fb_rst_n)
  );

  // inputs from the analog side
  logic amp_ok_sync;

  pll_sync u_sync_amp_ok (
    .clk  (clk_logic),
    .rst_n(logic_rst_n),
    .d    (amp_ok),
    .q    (amp_ok_sync)
  );

  // registers
  logic                 div_resend;
  logic                 recal;
  logic                 lol_clear;
  logic [BAND_BITS-1:0] band_code_reg;
  logic                 band_override;
  logic [TAIL_BITS-1:0] tail_code_reg;
  logic                 tail_override;
  logic                 window_long;
  logic [2:0]           tail_margin;
  logic [BAND_BITS-1:0] band_code;
  logic [TAIL_BITS-1:0] tail_q;
  logic [7:0]           status;

  pll_regs u_regs (
    .clk          (clk_logic),
    .rst_n        (logic_rst_n),
    .reg_req      (reg_req),
    .reg_write    (reg_write),
    .reg_addr     (reg_addr),
    .reg_data     (reg_data),
    .div_resend   (div_resend),
    .band_in_use  (band_code),
    .tail_in_use  (tail_q),
    .status       (status),
    .reg_ack      (reg_ack),
    .reg_rdata    (reg_rdata),
    .div_sel      (div_sel),
    .div_req      (div_req),
    .recal        (recal),
    .lol_clear    (lol_clear),
    .band_code    (band_code_reg),
    .band_override(band_override),
    .tail_code    (tail_code_reg),
    .tail_override(tail_override),
    .window_long  (window_long),
    .tail_margin  (tail_margin),
    .swing_sel    (swing_sel)
  );

  // sequence
  seq_state_t seq_state;
  logic       amp_start;
  logic       amp_done;
  logic       amp_fail;
  logic       search_start;
  logic       search_done;
  logic       search_fail;
  logic       seq_idle;
  logic       wait_done;

  pll_seq u_seq (
    .clk          (clk_logic),
    .rst_n        (logic_rst_n),
    .restart      (recal),
    .tail_override(tail_override),
    .band_override(band_override),
    .amp_done     (amp_done),
    .amp_fail     (amp_fail),
    .search_done  (search_done),
    .search_fail  (search_fail),
    .state        (seq_state),
    .amp_start    (amp_start),
    .search_start (search_start),
    .div_resend   (div_resend),
    .wait_done    (wait_done),
    .hold         (hold),
    .cp_en        (cp_en),
    .cal_fail     (cal_fail)
  );

  assign seq_idle = seq_state == SEQ_WAIT;

  // window and margin taken once per calibration, at the end of the start-up wait
  logic       window_long_cal;
  logic [2:0] tail_margin_cal;

  always_ff @(posedge clk_logic or negedge logic_rst_n) begin
    if (!logic_rst_n) begin
      window_long_cal <= 1'b0;
      tail_margin_cal <= 3'(TAIL_MARGIN_CODES);
    end else if (wait_done) begin
      window_long_cal <= window_long;
      tail_margin_cal <= tail_margin;
    end
  end

  // feedback count
  logic [FB_COUNT_BITS-1:0] fb_edges;

  pll_fb_count u_fb_count (
    .fb_half (fb_half),
    .fb_rst_n(fb_rst_n),
    .clk     (clk_logic),
    .rst_n   (logic_rst_n),
    .edges   (fb_edges)
  );

  // amplitude calibration and band search
  logic [TAIL_BITS-1:0] tail_code_cal;
  logic [BAND_BITS-1:0] band_code_search;
  logic                 lock_q;

  // recal returns the tail to full scale in the first cycle of the wait
  pll_amp_cal u_amp_cal (
    .clk   (clk_logic),
    .rst_n (logic_rst_n),
    .idle  (seq_idle || recal),
    .start (amp_start),
    .amp_ok(amp_ok_sync),
    .margin(tail_margin_cal),
    .locked(lock_q),
    .tail  (tail_code_cal),
    .done  (amp_done),
    .fail  (amp_fail)
  );

  pll_band_search u_band_search (
    .clk        (clk_logic),
    .rst_n      (logic_rst_n),
    .idle       (seq_idle),
    .start      (search_start),
    .window_long(window_long_cal),
    .edges      (fb_edges),
    .code       (band_code_search),
    .done       (search_done),
    .fail       (search_fail)
  );

  // lock, loss of lock and the reference watchdog
  logic lost;
  logic lost_sync;
  logic lol_q;

  pll_watchdog u_watchdog (
    .clk     (clk_logic),
    .rst_n   (logic_rst_n),
    .fb_half (fb_half),
    .fb_rst_n(fb_rst_n),
    .lost    (lost)
  );

  pll_sync u_sync_lost (
    .clk  (clk_logic),
    .rst_n(logic_rst_n),
    .d    (lost),
    .q    (lost_sync)
  );

  pll_lock_det u_lock_det (
    .clk   (clk_logic),
    .rst_n (logic_rst_n),
    .enable(cp_en && !recal),
    .clear (lol_clear),
    .edges (fb_edges),
    .lost  (lost_sync),
    .lock  (lock_q),
    .lol   (lol_q)
  );

  // the watchdog acts on the flags directly because clk_logic stops with the reference
  assign lock = lock_q & ~lost;
  assign lol  = lol_q | lost;

  // lock_q and lol_q already follow lost_sync, so the status register stays in the clk_logic domain
  assign status = {2'd0, seq_state, amp_ok_sync, cal_fail, lol_q, lock_q};

  // codes to the oscillator
  logic [BAND_UNITS-1:0] band_q, band_d;
  logic [TAIL_BITS-1:0]  tail_d;

  always_comb begin
    band_code = band_override ? band_code_reg : band_code_search;
    for (int unit = 0; unit < BAND_UNITS; unit++) begin
      band_d[unit] = BAND_BITS'(unit) < band_code;
    end
    tail_d = tail_override ? tail_code_reg : tail_code_cal;
  end

  always_ff @(posedge clk_logic or negedge logic_rst_n) begin
    if (!logic_rst_n) begin
      band_q <= BAND_UNITS'((1 << BAND_MID_CODE) - 1);
      tail_q <= TAIL_BITS'(TAIL_FULL_CODE);
    end else begin
      band_q <= band_d;
      tail_q <= tail_d;
    end
  end

  assign band = band_q;
  assign tail = tail_q;

endmodule
