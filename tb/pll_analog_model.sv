`timescale 1ns / 1fs

module pll_analog_model #(
  parameter real BAND0_GHZ      = 6.70,
  parameter real UNIT_RATIO     = 0.01702,
  parameter real KVCO_GHZ_PER_V = -0.35,
  parameter real VHOLD_V        = 0.66,
  parameter real WINDOW_LOW_V   = 0.3,
  parameter real WINDOW_HIGH_V  = 0.9,
  parameter real LOOP_TAU_NS    = 400.0,
  parameter real LOCKED_ERROR   = 2.0e-4,
  parameter int  AMP_CODE       = 13,
  parameter int  AMP_LOSSY_BAND = 12,
  parameter real AMP_DELAY_NS   = 30.0,
  parameter real LOCK_PHASE_NS  = 3.1
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [14:0] band,
  input  logic [4:0]  tail,
  input  logic        hold,
  input  logic        cp_en,
  input  logic [1:0]  div_sel,
  input  logic        div_req,
  output logic        fb_half,
  output logic        clk_logic,
  output logic        amp_ok
);

  // settings a testbench may change between cases
  real corner_scale = 1.0;
  real drift_ghz = 0.0;
  int  amp_code = AMP_CODE;

  // state that a testbench may read
  real frequency_ghz = 6.4;
  real vctrl_v = VHOLD_V;
  real ref_period_ns = 0.0;
  bit  phase_locked = 0;
  bit  railed = 0;
  bit  slipping = 0;
  bit  band_valid = 1;
  int  post_select = 0;
  int  div_req_toggles = 0;
  int  unsettled_captures = 0;

  real last_ref_ns = -1.0;
  real last_logic_ns = -1.0;

  function automatic int band_code(input logic [14:0] units);
    int count = 0;
    foreach (units[unit]) if (units[unit] === 1'b1) count++;
    return count;
  endfunction

  function automatic real band_ghz(input int code);
    return corner_scale * BAND0_GHZ / $sqrt(1.0 + UNIT_RATIO * code) + drift_ghz;
  endfunction

  function automatic real target_ghz();
    return 32.0 / ref_period_ns;
  endfunction

  // vctrl that puts a band on frequency, before the window clamps it
  function automatic real vctrl_for(input int code, input real goal_ghz);
    return VHOLD_V + (goal_ghz - band_ghz(code)) / KVCO_GHZ_PER_V;
  endfunction

  function automatic real rail_ghz(input int code, input bit upward);
    real rail_v;
    rail_v = (upward == (KVCO_GHZ_PER_V < 0.0)) ? WINDOW_LOW_V : WINDOW_HIGH_V;
    return band_ghz(code) + KVCO_GHZ_PER_V * (rail_v - VHOLD_V);
  endfunction

  // reference divider
  initial clk_logic = 1'b0;

  always @(posedge ref_clk) begin
    if (last_ref_ns >= 0.0) ref_period_ns = $realtime - last_ref_ns;
    last_ref_ns = $realtime;
    clk_logic <= ~clk_logic;
  end

  always @(posedge clk_logic) last_logic_ns = $realtime;

  // loop: vctrl at vhold while held, otherwise pulled toward 32 times the reference
  always @(posedge ref_clk) begin
    int  code;
    real goal_v;
    real step;
    code = band_code(band);
    band_valid = !$isunknown(band) && ((band & (band + 15'd1)) == 15'd0);
    if (hold !== 1'b0 || cp_en !== 1'b1 || ref_period_ns == 0.0) begin
      vctrl_v = VHOLD_V;
      phase_locked = 0;
      railed = 0;
    end else if (!slipping) begin
      goal_v = vctrl_for(code, target_ghz());
      railed = goal_v < WINDOW_LOW_V || goal_v > WINDOW_HIGH_V;
      if (goal_v < WINDOW_LOW_V) goal_v = WINDOW_LOW_V;
      if (goal_v > WINDOW_HIGH_V) goal_v = WINDOW_HIGH_V;
      if (railed) phase_locked = 0;
      step = ref_period_ns / LOOP_TAU_NS;
      if (!phase_locked) vctrl_v = vctrl_v + (goal_v - vctrl_v) * step;
      else vctrl_v = goal_v;
    end
    if (!slipping) begin
      frequency_ghz = band_ghz(code) + KVCO_GHZ_PER_V * (vctrl_v - VHOLD_V);
      if (hold === 1'b0 && cp_en === 1'b1 && !railed && ref_period_ns > 0.0
          && (frequency_ghz - target_ghz()) ** 2 < (LOCKED_ERROR * target_ghz()) ** 2) begin
        phase_locked = 1;
        frequency_ghz = target_ghz();
      end
    end
  end

  // fb_half: free-running at f / 64, or on a fixed phase after clk_logic once locked
  initial begin
    real rise_ns;
    real period_ns;
    real next_ns;
    fb_half = 1'b0;
    rise_ns = 0.0;
    forever begin
      fb_half = 1'b1;
      rise_ns = $realtime;
      period_ns = 64.0 / frequency_ghz;
      #(period_ns / 2.0);
      fb_half = 1'b0;

      // the reference has stopped: run on at the last frequency
      if (phase_locked && $realtime - last_ref_ns > 3.0 * ref_period_ns) phase_locked = 0;

      if (phase_locked && last_logic_ns >= 0.0) begin
        period_ns = 2.0 * ref_period_ns;
        next_ns = last_logic_ns + LOCK_PHASE_NS;
        while (next_ns < rise_ns + 0.5 * period_ns) next_ns = next_ns + period_ns;
      end else begin
        next_ns = rise_ns + 64.0 / frequency_ghz;
      end
      if (next_ns > $realtime) #(next_ns - $realtime);
    end
  end

  // amplitude: the lossy upper bands need one more tail code
  logic amp_level;

  always_comb begin
    amp_level = !$isunknown(tail) && int'(tail) >= amp_code + (band_code(band) >= AMP_LOSSY_BAND ? 1 : 0);
  end

  assign #(AMP_DELAY_NS) amp_ok = amp_level;

  // post-divider: captures div_sel at each div_req toggle, /1 from reset
  real select_changed_ns = -1.0;

  always @(div_sel) select_changed_ns = $realtime;

  // a select that moves in the same step as the toggle has no defined capture, so it is marked -1
  always @(div_req) begin
    if (rst_n === 1'b1 && !$isunknown(div_req)) begin
      div_req_toggles++;
      #0;
      post_select = select_changed_ns == $realtime ? -1 : int'(div_sel);
      if (post_select < 0) unsettled_captures++;
    end
  end

  always @(rst_n) if (rst_n !== 1'b1) post_select = 0;

  // phase slip: the oscillator runs off frequency until it has dropped the given reference cycles
  task automatic slip(input int ref_cycles, input real fraction);
    slipping = 1;
    phase_locked = 0;
    frequency_ghz = target_ghz() * (1.0 - fraction);
    #(ref_cycles * ref_period_ns / fraction);
    frequency_ghz = target_ghz();
    slipping = 0;
  endtask

endmodule
