module pll_lock_det
  import pll_ctrl_pkg::*;
(
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     enable,
  input  logic                     clear,
  input  logic [FB_COUNT_BITS-1:0] edges,
  input  logic                     lost,
  output logic                     lock,
  output logic                     lol
);

  localparam int LOCK_CYCLES = LOCK_WINDOWS * LOCK_WINDOW_CYCLES;
  localparam logic signed [FB_COUNT_BITS+1:0] ONE = 1;

  logic signed [1:0]               difference_q, difference_d;
  logic signed [FB_COUNT_BITS+1:0] sum;
  logic [7:0]                      held_q, held_d;
  logic                            lock_q, lock_d;
  logic                            lol_q, lol_d;
  logic                            armed_q, armed_d;
  logic                            slip;

  always_comb begin
    sum  = $signed({2'b00, edges}) - ONE + (FB_COUNT_BITS+2)'(difference_q);
    slip = sum >= 2 || sum <= -2;

    difference_d = difference_q;
    held_d       = held_q;
    lock_d       = lock_q;
    lol_d        = lol_q;
    armed_d      = armed_q;

    if (!enable) begin
      difference_d = '0;
      held_d       = '0;
      lock_d       = 1'b0;
      armed_d      = 1'b0;
    end else if (lost) begin
      difference_d = '0;
      held_d       = '0;
      lock_d       = 1'b0;
    end else if (slip) begin
      // slips before the first lock are acquisition and do not set lol
      difference_d = '0;
      held_d       = '0;
      lock_d       = 1'b0;
      lol_d        = lol_q | armed_q;
    end else begin
      difference_d = sum[1:0];
      if (held_q != 8'(LOCK_CYCLES)) held_d = held_q + 1'b1;
      if (held_d == 8'(LOCK_CYCLES)) begin
        lock_d  = 1'b1;
        armed_d = 1'b1;
      end
    end

    if (clear) begin
      difference_d = '0;
      held_d       = '0;
      lol_d        = 1'b0;
    end
    if (lost) lol_d = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      difference_q <= '0;
      held_q       <= '0;
      lock_q       <= 1'b0;
      lol_q        <= 1'b0;
      armed_q      <= 1'b0;
    end else begin
      difference_q <= difference_d;
      held_q       <= held_d;
      lock_q       <= lock_d;
      lol_q        <= lol_d;
      armed_q      <= armed_d;
    end
  end

  assign lock = lock_q;
  assign lol  = lol_q;

endmodule
