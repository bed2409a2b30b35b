module pll_fb_count
  import pll_ctrl_pkg::*;
(
  input  logic                     fb_half,
  input  logic                     fb_rst_n,
  input  logic                     clk,
  input  logic                     rst_n,
  output logic [FB_COUNT_BITS-1:0] edges
);

  // counter in the fb_half domain
  logic [FB_COUNT_BITS-1:0] count_q, count_d;
  logic [FB_COUNT_BITS-1:0] gray_q, gray_d;

  always_comb begin
    count_d = count_q + 1'b1;
    gray_d  = count_d ^ (count_d >> 1);
  end

  always_ff @(posedge fb_half or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      count_q <= '0;
      gray_q  <= '0;
    end else begin
      count_q <= count_d;
      gray_q  <= gray_d;
    end
  end

  // gray snapshot in the clk_logic domain
  logic [FB_COUNT_BITS-1:0] gray_sync;
  logic [FB_COUNT_BITS-1:0] snapshot;
  logic [FB_COUNT_BITS-1:0] previous_q;
  logic [FB_COUNT_BITS-1:0] edges_q, edges_d;

  pll_sync #(.WIDTH(FB_COUNT_BITS)) u_sync_fb_gray (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (gray_q),
    .q    (gray_sync)
  );

  always_comb begin
    snapshot[FB_COUNT_BITS-1] = gray_sync[FB_COUNT_BITS-1];
    for (int i = FB_COUNT_BITS - 2; i >= 0; i--) begin
      snapshot[i] = snapshot[i+1] ^ gray_sync[i];
    end
    edges_d = snapshot - previous_q;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous_q <= '0;
      edges_q    <= '0;
    end else begin
      previous_q <= snapshot;
      edges_q    <= edges_d;
    end
  end

  assign edges = edges_q;

endmodule
