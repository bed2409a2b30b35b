`timescale 1ns / 1fs

module pll_behav #(
  // fitted so that the view's acquisition at tt matches the model's (views/README.md)
  parameter real LOOP_TAU_NS = 917.5,
  parameter real PHASE_LIMIT_NS = 0.05
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       reg_req,
  input  logic       reg_write,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_data,
  output logic       reg_ack,
  output logic [7:0] reg_rdata,
  output logic       clk_out_p,
  output logic       clk_out_n,
  output logic       lock,
  output logic       lol,
  output logic       cal_fail
);

  logic [14:0] band;
  logic [4:0]  tail;
  logic        hold;
  logic        cp_en;
  logic [1:0]  div_sel;
  logic        div_req;
  logic [1:0]  swing_sel;
  logic        fb_half;
  logic        clk_logic;
  logic        amp_ok;

  // control logic
  pll_ctrl u_ctrl (
    .clk_logic(clk_logic),
    .fb_half  (fb_half),
    .rst_n    (rst_n),
    .amp_ok   (amp_ok),
    .reg_req  (reg_req),
    .reg_write(reg_write),
    .reg_addr (reg_addr),
    .reg_data (reg_data),
    .reg_ack  (reg_ack),
    .reg_rdata(reg_rdata),
    .band     (band),
    .tail     (tail),
    .hold     (hold),
    .cp_en    (cp_en),
    .div_sel  (div_sel),
    .div_req  (div_req),
    .swing_sel(swing_sel),
    .lock     (lock),
    .lol      (lol),
    .cal_fail (cal_fail)
  );

  // oscillator, loop, dividers and peak detector
  pll_analog_model #(.LOOP_TAU_NS(LOOP_TAU_NS)) u_analog (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .band     (band),
    .tail     (tail),
    .hold     (hold),
    .cp_en    (cp_en),
    .div_sel  (div_sel),
    .div_req  (div_req),
    .fb_half  (fb_half),
    .clk_logic(clk_logic),
    .amp_ok   (amp_ok)
  );

  // acquisition: a first-order loop leaves a phase error of e0 tau exp(-t / tau) after the pump starts,
  // from the band's frequency error e0 at the hold voltage
  logic settled = 1'b0;
  real  start_error;
  real  settle_ns;

  always @(posedge cp_en or negedge rst_n) begin
    settled = 1'b0;
    if (rst_n === 1'b1 && cp_en === 1'b1) begin
      start_error = u_analog.frequency_ghz / u_analog.target_ghz() - 1.0;
      if (start_error < 0.0) start_error = -start_error;
      settle_ns = 0.0;
      if (start_error * LOOP_TAU_NS > PHASE_LIMIT_NS)
        settle_ns = LOOP_TAU_NS * $ln(start_error * LOOP_TAU_NS / PHASE_LIMIT_NS);
      #(settle_ns);
      settled = cp_en === 1'b1;
    end
  end

  // post-divider clock at a quarter of the oscillator, enough to take div_req across
  logic osc_quarter = 1'b0;

  always begin
    #(2.0 / u_analog.frequency_ghz);
    osc_quarter = ~osc_quarter;
  end

  // post-divider select, captured on its own synchronised copy of div_req, /1 from reset
  logic [2:0] div_req_sync;
  logic [1:0] post_sel;

  always_ff @(posedge osc_quarter or negedge rst_n) begin
    if (!rst_n) begin
      div_req_sync <= '0;
      post_sel     <= 2'd0;
    end else begin
      div_req_sync <= {div_req_sync[1:0], div_req};
      if (div_req_sync[2] != div_req_sync[1]) post_sel <= div_sel;
    end
  end

  // output clock: a realtime half period of the divided oscillator, with select 3 taken as /4 as in postdiv
  initial clk_out_p = 1'b0;

  always begin
    case (post_sel)
      2'd0:    #(0.5 / u_analog.frequency_ghz);
      2'd1:    #(1.0 / u_analog.frequency_ghz);
      default: #(2.0 / u_analog.frequency_ghz);
    endcase
    clk_out_p = ~clk_out_p;
  end

  assign clk_out_n = ~clk_out_p;

endmodule
