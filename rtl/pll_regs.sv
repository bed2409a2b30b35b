module pll_regs
  import pll_ctrl_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 reg_req,
  input  logic                 reg_write,
  input  logic [3:0]           reg_addr,
  // the register map uses six data bits, the top two are reserved
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0]           reg_data,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic                 div_resend,
  input  logic [BAND_BITS-1:0] band_in_use,
  input  logic [TAIL_BITS-1:0] tail_in_use,
  input  logic [7:0]           status,
  output logic                 reg_ack,
  output logic [7:0]           reg_rdata,
  output logic [1:0]           div_sel,
  output logic                 div_req,
  output logic                 recal,
  output logic                 lol_clear,
  output logic [BAND_BITS-1:0] band_code,
  output logic                 band_override,
  output logic [TAIL_BITS-1:0] tail_code,
  output logic                 tail_override,
  output logic                 window_long,
  output logic [2:0]           tail_margin,
  output logic [1:0]           swing_sel
);

  localparam logic [3:0] ADDR_CONTROL   = 4'd0;
  localparam logic [3:0] ADDR_BAND      = 4'd1;
  localparam logic [3:0] ADDR_TAIL      = 4'd2;
  localparam logic [3:0] ADDR_SEARCH    = 4'd3;
  localparam logic [3:0] ADDR_AMPLITUDE = 4'd4;
  localparam logic [3:0] ADDR_COMMAND   = 4'd5;
  localparam logic [3:0] ADDR_STATUS    = 4'd6;

  logic                 req_sync;
  logic                 access;
  logic                 write;
  logic                 read;
  logic                 ack_q, ack_d;
  logic [7:0]           rdata_q, rdata_d;
  logic [7:0]           read_value;
  logic [1:0]           div_sel_q, div_sel_d;
  logic                 div_req_q, div_req_d;
  logic [1:0]           div_wait_q, div_wait_d;
  logic                 recal_q, recal_d;
  logic                 lol_clear_q, lol_clear_d;
  logic [BAND_BITS-1:0] band_code_q, band_code_d;
  logic                 band_override_q, band_override_d;
  logic [TAIL_BITS-1:0] tail_code_q, tail_code_d;
  logic                 tail_override_q, tail_override_d;
  logic                 window_long_q, window_long_d;
  logic [2:0]           tail_margin_q, tail_margin_d;
  logic [1:0]           swing_sel_q, swing_sel_d;

  pll_sync u_sync_reg_req (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (reg_req),
    .q    (req_sync)
  );

  // four-phase handshake, address and data held by the host until reg_ack
  assign access = req_sync && !ack_q;
  assign write  = access && reg_write;
  assign read   = access && !reg_write;

  // read multiplexer
  always_comb begin
    unique case (reg_addr)
      ADDR_CONTROL:   read_value = {6'd0, div_sel_q};
      ADDR_BAND:      read_value = {3'd0, band_override_q, band_in_use};
      ADDR_TAIL:      read_value = {2'd0, tail_override_q, tail_in_use};
      ADDR_SEARCH:    read_value = {4'd0, tail_margin_q, window_long_q};
      ADDR_AMPLITUDE: read_value = {6'd0, swing_sel_q};
      ADDR_STATUS:    read_value = status;
      default:        read_value = '0;
    endcase
  end

  always_comb begin
    ack_d           = req_sync;
    rdata_d         = read ? read_value : rdata_q;
    div_sel_d       = div_sel_q;
    div_req_d       = div_req_q;
    div_wait_d      = div_wait_q;
    recal_d         = 1'b0;
    lol_clear_d     = 1'b0;
    band_code_d     = band_code_q;
    band_override_d = band_override_q;
    tail_code_d     = tail_code_q;
    tail_override_d = tail_override_q;
    window_long_d   = window_long_q;
    tail_margin_d   = tail_margin_q;
    swing_sel_d     = swing_sel_q;

    if (div_wait_q != '0) begin
      div_wait_d = div_wait_q - 1'b1;
      if (div_wait_q == 2'd1) div_req_d = ~div_req_q;
    end
    if (div_resend) div_wait_d = 2'(DIV_REQ_WAIT_CYCLES);

    // a control write restarts the wait and holds back a toggle due now, so div_sel never moves with div_req
    if (write && reg_addr == ADDR_CONTROL) begin
      div_wait_d = 2'(DIV_REQ_WAIT_CYCLES);
      div_req_d  = div_req_q;
    end

    if (write) begin
      unique case (reg_addr)
        ADDR_CONTROL: div_sel_d = reg_data[1:0];
        ADDR_BAND: begin
          band_code_d     = reg_data[BAND_BITS-1:0];
          band_override_d = reg_data[4];
        end
        ADDR_TAIL: begin
          tail_code_d     = reg_data[TAIL_BITS-1:0];
          tail_override_d = reg_data[5];
        end
        ADDR_SEARCH: begin
          window_long_d = reg_data[0];
          tail_margin_d = reg_data[3:1];
        end
        ADDR_AMPLITUDE: swing_sel_d = reg_data[1:0];
        ADDR_COMMAND: begin
          recal_d     = reg_data[0];
          lol_clear_d = reg_data[1];
        end
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ack_q           <= 1'b0;
      rdata_q         <= '0;
      div_sel_q       <= '0;
      div_req_q       <= 1'b0;
      div_wait_q      <= '0;
      recal_q         <= 1'b0;
      lol_clear_q     <= 1'b0;
      band_code_q     <= BAND_BITS'(BAND_MID_CODE);
      band_override_q <= 1'b0;
      tail_code_q     <= TAIL_BITS'(TAIL_FULL_CODE);
      tail_override_q <= 1'b0;
      window_long_q   <= 1'b0;
      tail_margin_q   <= 3'(TAIL_MARGIN_CODES);
      swing_sel_q     <= '0;
    end else begin
      ack_q           <= ack_d;
      rdata_q         <= rdata_d;
      div_sel_q       <= div_sel_d;
      div_req_q       <= div_req_d;
      div_wait_q      <= div_wait_d;
      recal_q         <= recal_d;
      lol_clear_q     <= lol_clear_d;
      band_code_q     <= band_code_d;
      band_override_q <= band_override_d;
      tail_code_q     <= tail_code_d;
      tail_override_q <= tail_override_d;
      window_long_q   <= window_long_d;
      tail_margin_q   <= tail_margin_d;
      swing_sel_q     <= swing_sel_d;
    end
  end

  assign reg_ack       = ack_q;
  assign reg_rdata     = rdata_q;
  assign div_sel       = div_sel_q;
  assign div_req       = div_req_q;
  assign recal         = recal_q;
  assign lol_clear     = lol_clear_q;
  assign band_code     = band_code_q;
  assign band_override = band_override_q;
  assign tail_code     = tail_code_q;
  assign tail_override = tail_override_q;
  assign window_long   = window_long_q;
  assign tail_margin   = tail_margin_q;
  assign swing_sel     = swing_sel_q;

endmodule
