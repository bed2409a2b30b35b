`timescale 1ns / 1fs

module pll_ctrl_tb;
  import pll_ctrl_pkg::*;

  localparam real TYPICAL = 1.0;
  localparam real SLOW = 0.9535;
  localparam real FAST = 1.0541;
  localparam int  AMP_CODE = 13;
  localparam int  CYCLE_LIMIT = 1500;

  // registers 5 to 0 after reset, and written then read back (the command register reads 0)
  localparam logic [47:0] RESET_VALUES = {8'd0, 8'd0, 8'd4, 8'd31, 8'd8, 8'd0};
  localparam logic [47:0] WRITTEN_VALUES = {8'd0, 8'd3, 8'd7, 8'h34, 8'h15, 8'd2};

  // /2, /4, /1, /4, /2, /1, /4: every change between the three modes
  localparam logic [13:0] MODES = {2'd1, 2'd2, 2'd0, 2'd2, 2'd1, 2'd0, 2'd2};

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       host_clk = 1'b0;
  logic       reg_req = 1'b0;
  logic       reg_write = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_data = '0;
  real        ref_mhz = 200.0;
  bit         ref_running = 0;

  wire        reg_ack;
  wire [7:0]  reg_rdata;
  wire [14:0] band;
  wire [4:0]  tail;
  wire        hold;
  wire        cp_en;
  wire [1:0]  div_sel;
  wire        div_req;
  wire [1:0]  swing_sel;
  wire        lock;
  wire        lol;
  wire        cal_fail;
  wire        fb_half;
  wire        clk_logic;
  wire        amp_ok;

  pll_ctrl dut (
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

  pll_analog_model model (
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

  // clocks
  always begin
    if (ref_running) begin
      ref_clk = 1'b1;
      #(500.0 / ref_mhz);
      ref_clk = 1'b0;
      #(500.0 / ref_mhz);
    end else begin
      wait (ref_running);
    end
  end

  always #13.7 host_clk = ~host_clk;

  // results
  string case_name = "";
  int    case_count = 0;
  int    case_failures = 0;
  int    failures = 0;
  int    monitor_errors = 0;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      case_failures++;
      $display("logic: check %s fail %s", case_name, message);
    end
  endtask

  // a monitor reports its first error in a case and counts the rest
  task automatic monitor_error(input string message);
    if (monitor_errors == 0) check(1'b0, message);
    monitor_errors++;
  endtask

  task automatic figure(input string name, input int value);
    $display("logic: figure %s = %0d", name, value);
  endtask

  // monitors
  int  stage_cycles [4];
  int  lock_falls = 0;
  real select_changed_ns = 0.0;

  int logic_edges = 0;
  int select_changed_edge = 0;
  int wait_samples = 0;
  int full_wait_samples = 0;
  bit recal_watch = 0;
  bit recal_armed = 0;
  bit lock_fell_after_recal = 0;
  int lock_held_after_recal = 0;

  always @(posedge clk_logic) begin
    logic_edges++;

    // the tail stays at full scale from the second cycle of every start-up wait
    if (dut.logic_rst_n === 1'b1 && dut.seq_state == SEQ_WAIT) wait_samples++;
    else wait_samples = 0;
    if (wait_samples >= 2 && dut.tail_override === 1'b0) begin
      if (int'(tail) == TAIL_FULL_CODE) full_wait_samples++;
      else monitor_error($sformatf("tail %0d in cycle %0d of the start-up wait", tail, wait_samples));
    end

    // lock falls at the first edge after a recal and stays low until the loop relocks
    if (recal_watch) begin
      if (recal_armed && !lock_fell_after_recal) begin
        if (lock === 1'b0) lock_fell_after_recal = 1;
        else lock_held_after_recal++;
      end
      if (dut.recal === 1'b1) recal_armed = 1;
    end

    if (dut.logic_rst_n === 1'b1) begin
      if (dut.recal === 1'b1) foreach (stage_cycles[index]) stage_cycles[index] = 0;
      else stage_cycles[dut.seq_state]++;
      // icarus misreads $isunknown on a concatenation wider than 32 bits, so reg_rdata is tested on its own
      if ($isunknown({reg_ack, band, tail, hold, cp_en, div_sel, div_req, swing_sel, lock, lol, cal_fail}) || $isunknown(reg_rdata)) begin
        monitor_error($sformatf("an output is unknown at %0t", $realtime));
      end
      if (!model.band_valid) begin
        monitor_error($sformatf("band %b is not a thermometer code", band));
      end
    end
  end

  always @(div_sel) begin
    select_changed_ns = $realtime;
    select_changed_edge = logic_edges;
  end

  always @(div_req) begin
    if (dut.logic_rst_n === 1'b1
        && $realtime - select_changed_ns < DIV_REQ_WAIT_CYCLES * 1000.0 / ref_mhz * 2.0 - 0.5) begin
      monitor_error($sformatf("div_req toggled %.2f ns after div_sel changed", $realtime - select_changed_ns));
    end
  end

  always @(negedge lock) if (rst_n === 1'b1) lock_falls++;

  logic [39:0] unknown = '0;

  task automatic sample_unknowns();
    logic [39:0] outputs;
    outputs = {reg_ack, reg_rdata, band, tail, hold, cp_en, div_sel, div_req, swing_sel, lock, lol, cal_fail, 8'd0};
    foreach (outputs[index]) if ($isunknown(outputs[index])) unknown[index] = 1'b1;
  endtask

  function automatic int code_of(input logic [14:0] units);
    return model.band_code(units);
  endfunction

  function automatic real target_ghz();
    return 32.0 * ref_mhz / 1000.0;
  endfunction

  // the search ends on a band that counted W, and the next slower band failed
  function automatic bit band_allowed(input int code, input int window);
    bit fast_enough;
    bit next_too_slow;
    fast_enough = code == 0 || model.band_ghz(code) > target_ghz() * (1.0 - 1.0 / window);
    next_too_slow = code == BAND_UNITS || model.band_ghz(code + 1) < target_ghz() * (1.0 + 1.0 / window);
    return fast_enough && next_too_slow;
  endfunction

  // stimulus
  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    monitor_errors = 0;
    lock_falls = 0;
    foreach (stage_cycles[index]) stage_cycles[index] = 0;
  endtask

  task automatic end_case();
    case_count++;
    $display("logic: case %s %s", case_name, case_failures == 0 ? "pass" : "fail");
  endtask

  task automatic power_on(input real mhz, input real scale, input int amp_code);
    rst_n = 1'b0;
    reg_req = 1'b0;
    ref_running = 1;
    ref_mhz = mhz;
    model.corner_scale = scale;
    model.drift_ghz = 0.0;
    model.amp_code = amp_code;
    #(20000.0 / mhz);
    foreach (stage_cycles[index]) stage_cycles[index] = 0;
    @(negedge ref_clk);
    rst_n = 1'b1;
  endtask

  // the host clock paces an access, or clk_logic when it must take effect at a given edge
  task automatic host_step(input int landing_edge);
    if (landing_edge < 0) @(posedge host_clk);
    else @(negedge clk_logic);
  endtask

  // raised after edge N, reg_req passes the synchroniser and the access takes effect at edge N + 3
  task automatic access(input bit is_write, input logic [3:0] address, input logic [7:0] data,
                        input int landing_edge);
    int waited;
    host_step(landing_edge);
    while (landing_edge >= 0 && logic_edges < landing_edge - 3) host_step(landing_edge);
    reg_write = is_write;
    reg_addr = address;
    reg_data = data;
    reg_req = 1'b1;
    waited = 0;
    while (reg_ack !== 1'b1 && waited < 100) begin
      host_step(landing_edge);
      waited++;
    end
    check(reg_ack === 1'b1, $sformatf("no reg_ack for address %0d", address));
    if (landing_edge < 0) host_step(landing_edge);
    reg_req = 1'b0;
    waited = 0;
    while (reg_ack !== 1'b0 && waited < 100) begin
      host_step(landing_edge);
      waited++;
    end
    check(reg_ack === 1'b0, $sformatf("reg_ack held for address %0d", address));
  endtask

  task automatic write(input logic [3:0] address, input logic [7:0] data);
    access(1'b1, address, data, -1);
  endtask

  task automatic read(input logic [3:0] address, output logic [7:0] data);
    access(1'b0, address, 8'd0, -1);
    data = reg_rdata;
  endtask

  // div_sel written on a given cycle of the start-up wait, after reset or after a recal
  task automatic divider_write_on_cycle(input bit after_recal, input int cycle);
    int start_edge;
    int unsettled;
    logic [1:0] mode;
    mode = cycle % 2 == 1 ? 2'd1 : 2'd2;
    unsettled = model.unsettled_captures;
    power_on(200.0, TYPICAL, AMP_CODE);
    repeat (4) @(negedge clk_logic);
    check(dut.logic_rst_n === 1'b1, "reset not released");
    start_edge = logic_edges - 2;
    if (after_recal) begin
      start_edge = start_edge + 60;
      access(1'b1, 4'd5, 8'd1, start_edge);
    end
    access(1'b1, 4'd0, {6'd0, mode}, start_edge + cycle);
    check(select_changed_edge == start_edge + cycle,
          $sformatf("div_sel landed on cycle %0d, not %0d", select_changed_edge - start_edge, cycle));
    wait_cycles(10);
    check(div_sel === mode, $sformatf("div_sel %0d after writing %0d", div_sel, mode));
    check(model.post_select == int'(mode) && model.unsettled_captures == unsettled,
          $sformatf("post-divider at %0d after %0d written on cycle %0d%s, %0d captures while div_sel moved",
                    model.post_select, mode, cycle, after_recal ? " after recal" : "",
                    model.unsettled_captures - unsettled));
  endtask

  task automatic wait_search();
    int cycles;
    cycles = 0;
    while (dut.seq_state != SEQ_SEARCH && cycles < CYCLE_LIMIT) begin
      @(posedge clk_logic);
      cycles++;
    end
    check(dut.seq_state == SEQ_SEARCH, "the band search never started");
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge clk_logic);
  endtask

  task automatic wait_pump(output int cycles);
    cycles = 0;
    while (cp_en !== 1'b1 && cycles < 2 * CYCLE_LIMIT) begin
      @(posedge clk_logic);
      cycles++;
    end
    check(cp_en === 1'b1, "the pump was never enabled");
    check(hold === 1'b0, "hold is still asserted with the pump enabled");
  endtask

  task automatic wait_lock(output int cycles);
    cycles = 0;
    while (lock !== 1'b1 && cycles < CYCLE_LIMIT) begin
      @(posedge clk_logic);
      cycles++;
    end
  endtask

  // full start-up to lock with the expected band, tail and stage lengths
  task automatic acquire(input int window, input int margin, output int lock_cycles);
    int pump_cycles;
    int code;
    int search;
    wait_pump(pump_cycles);
    code = code_of(band);
    search = SEARCH_STEPS * (SEARCH_SETTLE_CYCLES + window) + (code == 0 ? SEARCH_SETTLE_CYCLES + window : 0);
    check(stage_cycles[SEQ_WAIT] == START_WAIT_CYCLES,
          $sformatf("start-up wait took %0d cycles", stage_cycles[SEQ_WAIT]));
    check(stage_cycles[SEQ_AMP] == AMP_STEPS * AMP_SETTLE_CYCLES,
          $sformatf("amplitude calibration took %0d cycles", stage_cycles[SEQ_AMP]));
    check(stage_cycles[SEQ_SEARCH] == search,
          $sformatf("band search took %0d cycles, not %0d", stage_cycles[SEQ_SEARCH], search));
    check(band_allowed(code, window), $sformatf("search ended on code %0d", code));
    check(int'(tail) == AMP_CODE + margin, $sformatf("tail code %0d, not %0d", tail, AMP_CODE + margin));
    check(cal_fail === 1'b0, "cal_fail set");
    wait_lock(lock_cycles);
    check(lock === 1'b1, $sformatf("no lock within %0d cycles at code %0d", CYCLE_LIMIT, code));
    check(lol === 1'b0, "lol set during acquisition");
    check(!model.railed, "vctrl railed");
  endtask

  task automatic start_locked(input string name);
    int lock_cycles;
    begin_case(name);
    power_on(200.0, TYPICAL, AMP_CODE);
    acquire(WINDOW_CYCLES, TAIL_MARGIN_CODES, lock_cycles);
  endtask

  task automatic run_locked(input string name, input real mhz, input real scale, input int expected_code);
    int lock_cycles;
    begin_case(name);
    power_on(mhz, scale, AMP_CODE);
    acquire(WINDOW_CYCLES, TAIL_MARGIN_CODES, lock_cycles);
    if (expected_code >= 0) check(code_of(band) == expected_code, $sformatf("code %0d", code_of(band)));
    end_case();
  endtask

  task automatic run_out_of_range(input string name, input real mhz, input int expected_code);
    int cycles;
    begin_case(name);
    power_on(mhz, TYPICAL, AMP_CODE);
    wait_pump(cycles);
    check(code_of(band) == expected_code, $sformatf("code %0d", code_of(band)));
    check(cal_fail === 1'b1, "cal_fail not set");
    wait_cycles(400);
    check(lock === 1'b0, "lock set out of range");
    end_case();
  endtask

  task automatic run_railed(input string name, input real error);
    int code;
    start_locked(name);
    code = code_of(band);
    model.drift_ghz = target_ghz() * (1.0 + error) - model.rail_ghz(code, error < 0.0);
    wait_cycles(2 * CYCLE_LIMIT);
    check(model.railed, "the loop did not rail");
    check((model.frequency_ghz / target_ghz() - 1.0 - error) ** 2 < 1.0e-8,
          $sformatf("railed %.4f %% off", 100.0 * (model.frequency_ghz / target_ghz() - 1.0)));
    check(lock_falls > 0, "lock never fell");
    check(lol === 1'b1, "lol not set");
    end_case();
  endtask

  initial begin
    int cycles;
    int lock_cycles;
    int tail_before;
    int toggles;
    int fb_cycles;
    logic [7:0] data;
    logic [7:0] reg_value;

    // every flop starts unknown: reset first with the reference stopped, then with it running
    begin_case("reset_release");
    #5.0;
    rst_n = 1'b0;
    #10.0;
    sample_unknowns();
    ref_running = 1;
    #100.0;
    sample_unknowns();
    check(hold === 1'b1 && cp_en === 1'b0 && lock === 1'b0 && lol === 1'b0 && cal_fail === 1'b0,
          "flags not at reset values");
    check(int'(tail) == TAIL_FULL_CODE && code_of(band) == BAND_MID_CODE, "codes not at reset values");
    check(div_sel === 2'd0 && div_req === 1'b0 && swing_sel === 2'd0 && reg_ack === 1'b0 && reg_rdata === 8'd0,
          "register outputs not at reset values");
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_logic);
    sample_unknowns();
    repeat (100) @(posedge clk_logic);
    sample_unknowns();
    check(unknown == '0, $sformatf("output bits %b unknown after reset", unknown));
    figure("reset_unknowns", $countones(unknown));
    end_case();

    // normal start-up at 200 MHz, stage lengths recorded
    begin_case("window_96");
    power_on(200.0, TYPICAL, AMP_CODE);
    toggles = model.div_req_toggles;
    wait_cycles(4);
    check(hold === 1'b1 && cp_en === 1'b0, "filter not held after reset");
    check(int'(tail) == TAIL_FULL_CODE, $sformatf("tail %0d after reset", tail));
    check(code_of(band) == BAND_MID_CODE, $sformatf("band %0d after reset", code_of(band)));
    wait_cycles(START_WAIT_CYCLES + 8);
    check(model.div_req_toggles == toggles + 1, $sformatf("div_req toggled %0d times after the start-up wait",
                                                            model.div_req_toggles - toggles));
    acquire(WINDOW_CYCLES, TAIL_MARGIN_CODES, lock_cycles);
    check(lock_cycles >= LOCK_WINDOWS * LOCK_WINDOW_CYCLES, $sformatf("lock %0d cycles after pump enable", lock_cycles));
    figure("startup_cycles", stage_cycles[SEQ_WAIT]);
    figure("amp_cal_cycles", stage_cycles[SEQ_AMP]);
    figure("search_cycles", stage_cycles[SEQ_SEARCH]);
    figure("acquire_cycles", lock_cycles);
    figure("lock_cycles", stage_cycles[SEQ_WAIT] + stage_cycles[SEQ_AMP] + stage_cycles[SEQ_SEARCH] + lock_cycles);
    end_case();

    run_locked("ref_195mhz", 195.0, TYPICAL, -1);
    run_locked("ref_195mhz_slow", 195.0, SLOW, -1);
    run_locked("ref_200mhz_fast", 200.0, FAST, -1);
    // the target exactly on band 7 at the hold voltage
    model.corner_scale = TYPICAL;
    model.drift_ghz = 0.0;
    run_locked("band_boundary", model.band_ghz(7) * 1000.0 / 32.0, TYPICAL, -1);

    // at the slow corner 200 MHz lands on code 0, which is counted again
    begin_case("end_code_0");
    power_on(200.0, SLOW, AMP_CODE);
    acquire(WINDOW_CYCLES, TAIL_MARGIN_CODES, lock_cycles);
    check(code_of(band) == 0, $sformatf("code %0d", code_of(band)));
    figure("search_cycles_recount", stage_cycles[SEQ_SEARCH]);
    end_case();

    // code 0 one percent short still passes its recount, the loop pulls it up
    begin_case("end_code_0_short");
    power_on(200.0, 6.4 * 0.990 / model.BAND0_GHZ, AMP_CODE);
    acquire(WINDOW_CYCLES, TAIL_MARGIN_CODES, lock_cycles);
    check(code_of(band) == 0, $sformatf("code %0d", code_of(band)));
    end_case();

    run_locked("end_code_15", 195.0, FAST, 15);

    // slips while the loop acquires are not a loss of lock
    begin_case("slips_before_lock");
    power_on(200.0, TYPICAL, AMP_CODE);
    wait_pump(cycles);
    model.slip(8, 0.05);
    check(lock_falls == 0 && lock === 1'b0, "lock set during the slips");
    wait_lock(lock_cycles);
    check(lock === 1'b1, "no lock after the slips");
    check(lol === 1'b0, "lol set by slips before the first lock");
    end_case();

    // calibration that can't succeed
    begin_case("swing_unreachable");
    power_on(200.0, TYPICAL, TAIL_FULL_CODE + 1);
    wait_pump(cycles);
    check(cal_fail === 1'b1, "cal_fail not set");
    check(int'(tail) == TAIL_FULL_CODE, $sformatf("tail %0d", tail));
    end_case();

    run_out_of_range("range_above", 215.0, 0);
    run_out_of_range("range_below", 180.0, BAND_UNITS);

    // a loop railed 0.24 % off slips about once in 420 cycles, on either side
    run_railed("frequency_error_low", -0.0024);
    run_railed("frequency_error_high", 0.0024);

    // eight reference cycles slipped, then the loop holds again
    start_locked("slip_8_cycles");
    model.slip(8, 0.02);
    check(lock_falls > 0, "lock did not fall during the slip");
    check(lol === 1'b1, "lol not set by the slip");
    wait_lock(cycles);
    check(lock === 1'b1, "lock did not return after the slip");
    check(lol === 1'b1, "lol did not hold after relock");
    end_case();

    start_locked("lol_clear");
    model.slip(4, 0.02);
    wait_lock(cycles);
    check(lol === 1'b1, "lol not set by the slip");
    write(4'd5, 8'd2);
    wait_cycles(4);
    check(lol === 1'b0, "lol not cleared");
    check(lock === 1'b1, "lock fell at lol_clear");
    wait_cycles(300);
    check(lol === 1'b0 && lock === 1'b1, "lol or lock moved after lol_clear");
    end_case();

    // only the fb_half watchdog sees a stopped reference
    start_locked("reference_stopped");
    @(posedge clk_logic);
    ref_running = 0;
    fb_cycles = 0;
    while (lol !== 1'b1 && fb_cycles < 4 * WATCHDOG_CYCLES) begin
      @(posedge fb_half);
      #(0.01);
      fb_cycles++;
    end
    check(lol === 1'b1 && lock === 1'b0, "the watchdog did not trip");
    check(fb_cycles > WATCHDOG_CYCLES - 4 && fb_cycles <= WATCHDOG_CYCLES,
          $sformatf("watchdog tripped %0d fb_half cycles after the last clk_logic edge", fb_cycles));
    figure("watchdog_fb_cycles", fb_cycles);
    #(200.0);
    ref_running = 1;
    wait_cycles(20);
    check(lol === 1'b1, "lol not held after the reference returned");
    wait_lock(cycles);
    check(lock === 1'b1, "lock did not return with the reference");
    end_case();

    // a heated die loses swing in lock: one code up, never down
    start_locked("swing_falls_in_lock");
    tail_before = tail;
    model.amp_code = tail_before + 1;
    wait_cycles(100);
    check(int'(tail) == tail_before + 1, $sformatf("tail %0d after amp_ok fell at %0d", tail, tail_before));
    check(amp_ok === 1'b1, "amp_ok still low");
    model.amp_code = AMP_CODE;
    wait_cycles(200);
    check(int'(tail) == tail_before + 1, $sformatf("tail moved to %0d", tail));
    check(lock === 1'b1, "lock fell");
    end_case();

    start_locked("band_override");
    write(4'd1, 8'h10 | 8'd3);
    wait_cycles(3);
    check(code_of(band) == 3, $sformatf("band %0d with override 3", code_of(band)));
    write(4'd5, 8'd1);
    wait_pump(cycles);
    check(stage_cycles[SEQ_SEARCH] == 0, "the search ran under the band override");
    check(code_of(band) == 3, $sformatf("band %0d after recal with override", code_of(band)));
    check(cal_fail === 1'b0, "cal_fail set under the override");
    write(4'd1, 8'd3);
    wait_cycles(3);
    check(code_of(band) == BAND_MID_CODE, $sformatf("band %0d after the override", code_of(band)));
    end_case();

    start_locked("tail_override");
    tail_before = tail;
    write(4'd2, 8'h20 | 8'd20);
    wait_cycles(3);
    check(int'(tail) == 20, $sformatf("tail %0d with override 20", tail));
    write(4'd2, 8'd20);
    wait_cycles(3);
    check(int'(tail) == tail_before, $sformatf("tail %0d after the override", tail));
    write(4'd2, 8'h20 | 8'd20);
    write(4'd5, 8'd1);
    wait_pump(cycles);
    check(stage_cycles[SEQ_AMP] == 0, "the amplitude calibration ran under the tail override");
    check(stage_cycles[SEQ_SEARCH] > 0, "the search did not run under the tail override");
    check(int'(tail) == 20, $sformatf("tail %0d after recal with override", tail));
    end_case();

    // fields that no other case reaches, and an address outside the map
    begin_case("register_map");
    power_on(200.0, TYPICAL, AMP_CODE);
    wait_cycles(8);
    write(4'd4, 8'd2);
    wait_cycles(3);
    check(swing_sel === 2'd2, $sformatf("swing_sel %0d after writing 2", swing_sel));
    write(4'd9, 8'hff);
    wait_cycles(3);
    check(swing_sel === 2'd2 && div_sel === 2'd0 && dut.band_override === 1'b0 && dut.tail_override === 1'b0
          && dut.window_long === 1'b0 && dut.tail_margin === 3'(TAIL_MARGIN_CODES),
          "a write outside the map changed a register");
    end_case();

    begin_case("tail_margin_0");
    power_on(200.0, TYPICAL, AMP_CODE);
    wait_cycles(8);
    write(4'd3, 8'd0);
    write(4'd5, 8'd1);
    acquire(WINDOW_CYCLES, 0, lock_cycles);
    end_case();

    begin_case("window_128");
    power_on(200.0, TYPICAL, AMP_CODE);
    wait_cycles(8);
    write(4'd3, 8'd1 | (8'(TAIL_MARGIN_CODES) << 1));
    write(4'd5, 8'd1);
    acquire(WINDOW_CYCLES_LONG, TAIL_MARGIN_CODES, lock_cycles);
    figure("search_cycles_long", stage_cycles[SEQ_SEARCH]);
    end_case();

    // reset in the middle of the search returns every output and register to its reset value
    begin_case("reset_mid_search");
    power_on(200.0, TYPICAL, AMP_CODE);
    wait_cycles(8);
    write(4'd0, 8'd2);
    wait_search();
    wait_cycles(150);
    rst_n = 1'b0;
    #(25.0);
    check(hold === 1'b1 && cp_en === 1'b0 && lock === 1'b0 && lol === 1'b0 && cal_fail === 1'b0,
          "flags not at reset values");
    check(int'(tail) == TAIL_FULL_CODE && code_of(band) == BAND_MID_CODE, "codes not at reset values");
    check(div_sel === 2'd0 && model.post_select == 0, "divider select not back to /1");
    foreach (stage_cycles[index]) stage_cycles[index] = 0;
    @(negedge ref_clk);
    rst_n = 1'b1;
    acquire(WINDOW_CYCLES, TAIL_MARGIN_CODES, lock_cycles);
    end_case();

    // every mode change, each with one div_req toggle after div_sel has settled
    begin_case("divider_writes");
    power_on(200.0, TYPICAL, AMP_CODE);
    wait_cycles(START_WAIT_CYCLES + 8);
    for (int index = 6; index >= 0; index--) begin
      logic [1:0] mode;
      mode = MODES[2*index +: 2];
      toggles = model.div_req_toggles;
      write(4'd0, {6'd0, mode});
      wait_cycles(8);
      check(div_sel === mode, $sformatf("div_sel %0d after writing %0d", div_sel, mode));
      check(model.div_req_toggles == toggles + 1,
            $sformatf("%0d div_req toggles for one write", model.div_req_toggles - toggles));
      check(model.post_select == mode, $sformatf("post-divider captured %0d, not %0d", model.post_select, mode));
    end
    toggles = model.div_req_toggles;
    write(4'd0, 8'd2);
    write(4'd5, 8'd1);
    wait_cycles(START_WAIT_CYCLES + 8);
    check(model.div_req_toggles == toggles + 2, "no div_req toggle after the start-up wait of a recal");
    check(model.post_select == 2, "post-divider left /4 at recal");
    end_case();

    // a div_sel write on every cycle around the div_req toggle that ends the start-up wait
    begin_case("divider_write_on_toggle");
    for (int cycle = 30; cycle <= 40; cycle++) begin
      divider_write_on_cycle(1'b0, cycle);
      divider_write_on_cycle(1'b1, cycle);
    end
    end_case();

    begin_case("lock_low_at_recal");
    power_on(200.0, TYPICAL, AMP_CODE);
    acquire(WINDOW_CYCLES, TAIL_MARGIN_CODES, lock_cycles);
    recal_armed = 0;
    lock_fell_after_recal = 0;
    lock_held_after_recal = 0;
    recal_watch = 1;
    write(4'd5, 8'd1);
    wait_lock(cycles);
    recal_watch = 0;
    check(lock_fell_after_recal && lock_held_after_recal == 0,
          $sformatf("lock held %0d cycles after the recal", lock_held_after_recal));
    check(lock === 1'b1, "no relock after the recal");
    check(stage_cycles[SEQ_WAIT] == START_WAIT_CYCLES && stage_cycles[SEQ_SEARCH] > 0,
          "lock returned before the calibration ran again");
    end_case();

    // a raised tail goes back to full scale for the wait of a recal
    begin_case("tail_full_in_wait");
    power_on(200.0, TYPICAL, AMP_CODE);
    acquire(WINDOW_CYCLES, TAIL_MARGIN_CODES, lock_cycles);
    full_wait_samples = 0;
    write(4'd5, 8'd1);
    wait_pump(cycles);
    check(full_wait_samples == START_WAIT_CYCLES - 1,
          $sformatf("tail at full scale in %0d cycles of the wait", full_wait_samples));
    end_case();

    // the search register written mid-search waits for the next calibration
    begin_case("search_written_mid_search");
    power_on(200.0, TYPICAL, AMP_CODE);
    wait_search();
    wait_cycles(50);
    write(4'd3, 8'd1 | (8'd5 << 1));
    acquire(WINDOW_CYCLES, TAIL_MARGIN_CODES, lock_cycles);
    write(4'd5, 8'd1);
    acquire(WINDOW_CYCLES_LONG, 5, lock_cycles);
    end_case();

    begin_case("margin_written_in_lock");
    power_on(200.0, TYPICAL, AMP_CODE);
    acquire(WINDOW_CYCLES, TAIL_MARGIN_CODES, lock_cycles);
    write(4'd3, 8'd4 << 1);
    write(4'd5, 8'd1);
    wait_pump(cycles);
    read(4'd2, data);
    check(data == 8'(AMP_CODE + 4), $sformatf("tail register reads %0d after recal with margin 4", data));
    end_case();

    // reset values, written values and the codes in use through the read path
    begin_case("register_read_back");
    power_on(200.0, TYPICAL, AMP_CODE);
    wait_cycles(8);
    for (int address = 0; address < 6; address++) begin
      read(4'(address), data);
      check(data == RESET_VALUES[8*address +: 8], $sformatf("register %0d reads %0h after reset", address, data));
    end
    for (int address = 0; address < 6; address++) begin
      write(4'(address), WRITTEN_VALUES[8*address +: 8]);
      read(4'(address), data);
      check(data == WRITTEN_VALUES[8*address +: 8],
            $sformatf("register %0d reads %0h after writing %0h", address, data, WRITTEN_VALUES[8*address +: 8]));
    end
    read(4'd6, data);
    write(4'd6, 8'hff);
    read(4'd6, reg_value);
    check(reg_value == data, "a write to the status register changed it");
    read(4'd9, data);
    check(data == 8'd0, $sformatf("address 9 reads %0h", data));
    read(4'd4, data);
    wait_cycles(20);
    check(reg_rdata === data, "reg_rdata moved before the next access");
    write(4'd1, 8'd5);
    write(4'd2, 8'd20);
    wait_pump(cycles);
    wait_lock(cycles);
    read(4'd1, data);
    check(data == 8'(code_of(band)), $sformatf("band register reads %0h, code %0d in use", data, code_of(band)));
    read(4'd2, data);
    check(data == 8'(tail), $sformatf("tail register reads %0h, code %0d in use", data, tail));
    end_case();

    start_locked("recal_keeps_div_sel");
    write(4'd0, 8'd1);
    write(4'd5, 8'd1);
    wait_pump(cycles);
    read(4'd0, data);
    check(data == 8'd1 && div_sel === 2'd1 && model.post_select == 1,
          $sformatf("control reads %0d, div_sel %0d, post-divider %0d after recal", data, div_sel, model.post_select));
    end_case();

    // status: lock, lol, cal_fail, amp_ok and the sequencer state
    begin_case("status_bits");
    power_on(200.0, TYPICAL, AMP_CODE);
    wait_cycles(4);
    read(4'd6, data);
    check(data[7:4] == 4'(SEQ_WAIT) && data[2:0] == 3'b000, $sformatf("status %b in the start-up wait", data));
    wait_search();
    wait_cycles(20);
    read(4'd6, data);
    check(data == {2'd0, 2'(SEQ_SEARCH), 4'b1000}, $sformatf("status %b in the search", data));
    wait_lock(cycles);
    read(4'd6, data);
    check(data == {2'd0, 2'(SEQ_RUN), 4'b1001}, $sformatf("status %b in lock", data));
    model.slip(4, 0.02);
    wait_lock(cycles);
    read(4'd6, data);
    check(data == {2'd0, 2'(SEQ_RUN), 4'b1011}, $sformatf("status %b after a slip", data));
    power_on(200.0, TYPICAL, TAIL_FULL_CODE + 1);
    wait_pump(cycles);
    read(4'd6, data);
    check(data[3:2] == 2'b01, $sformatf("status %b with the swing out of reach", data));
    end_case();

    $display("logic: end cases=%0d failures=%0d", case_count, failures);
    $finish(0);
  end

endmodule
