module pll_watchdog
  import pll_ctrl_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic fb_half,
  input  logic fb_rst_n,
  output logic lost
);

  // toggle in the clk_logic domain
  logic toggle_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) toggle_q <= 1'b0;
    else        toggle_q <= ~toggle_q;
  end

  // idle count in the fb_half domain
  // a toggle arrives three fb_half cycles late (two synchroniser flops and the edge register), and the
  // limit is three short to set lost exactly WATCHDOG_CYCLES after the last clk_logic edge
  localparam logic [4:0] IDLE_LIMIT = 5'(WATCHDOG_CYCLES - 3);

  logic       toggle_sync;
  logic       seen_q;
  logic [4:0] idle_q, idle_d;
  logic [3:0] resumed_q, resumed_d;
  logic       lost_q, lost_d;
  logic       toggled;

  pll_sync u_sync_logic_toggle (
    .clk  (fb_half),
    .rst_n(fb_rst_n),
    .d    (toggle_q),
    .q    (toggle_sync)
  );

  // lost is held for WATCHDOG_RELEASE_CYCLES toggles after clk_logic restarts, to let the clk_logic
  // domain see it through its own synchroniser
  always_comb begin
    toggled   = toggle_sync != seen_q;
    idle_d    = idle_q;
    resumed_d = resumed_q;
    lost_d    = lost_q;

    if (toggled) idle_d = '0;
    else if (idle_q != IDLE_LIMIT) idle_d = idle_q + 1'b1;

    if (!lost_q) resumed_d = '0;
    else if (toggled) resumed_d = resumed_q + 1'b1;

    if (idle_d == IDLE_LIMIT && idle_q != IDLE_LIMIT) begin
      lost_d    = 1'b1;
      resumed_d = '0;
    end else if (lost_q && resumed_d == 4'(WATCHDOG_RELEASE_CYCLES)) begin
      lost_d = 1'b0;
    end
  end

  always_ff @(posedge fb_half or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      seen_q    <= 1'b0;
      idle_q    <= '0;
      resumed_q <= '0;
      lost_q    <= 1'b0;
    end else begin
      seen_q    <= toggle_sync;
      idle_q    <= idle_d;
      resumed_q <= resumed_d;
      lost_q    <= lost_d;
    end
  end

  assign lost = lost_q;

endmodule
