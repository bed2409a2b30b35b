`timescale 1ns / 1fs

module pll_behav_tb;
  import pll_ctrl_pkg::*;

  localparam real REF_MHZ = 195.0;
  localparam int  CYCLE_LIMIT = 2000;
  localparam int  UNREACHABLE_CODE = 40;

  // the search ends on code 0 and counts it again, the case whose lock time the model states
  localparam real CODE_0_SCALE = 0.931;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       host_clk = 1'b0;
  logic       reg_req = 1'b0;
  logic       reg_write = 1'b1;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_data = '0;

  wire        reg_ack;
  wire [7:0]  reg_rdata;
  wire        clk_out_p;
  wire        clk_out_n;
  wire        lock;
  wire        lol;
  wire        cal_fail;

  pll_behav dut (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .reg_req  (reg_req),
    .reg_write(reg_write),
    .reg_addr (reg_addr),
    .reg_data (reg_data),
    .reg_ack  (reg_ack),
    .reg_rdata(reg_rdata),
    .clk_out_p(clk_out_p),
    .clk_out_n(clk_out_n),
    .lock     (lock),
    .lol      (lol),
    .cal_fail (cal_fail)
  );

  always #(500.0 / REF_MHZ) ref_clk = ~ref_clk;
  always #13.7 host_clk = ~host_clk;

  // events
  real reset_ns;

  task automatic event_at(input string name);
    $display("behav: event %s %0.3f", name, $realtime - reset_ns);
  endtask

  task automatic wait_logic(input int step, input int limit, output bit reached, output int cycles);
    cycles = 0;
    reached = 0;
    while (cycles < limit) begin
      @(posedge dut.clk_logic);
      cycles++;
      case (step)
        0: reached = dut.u_ctrl.logic_rst_n === 1'b1;
        1:             reached = dut.u_ctrl.seq_state != SEQ_WAIT;
        2:             reached = dut.u_ctrl.seq_state != SEQ_AMP && dut.u_ctrl.seq_state != SEQ_WAIT;
        3:             reached = dut.u_ctrl.seq_state == SEQ_RUN;
        4:             reached = dut.cp_en === 1'b1;
        5:             reached = lock === 1'b1;
        default:       reached = 0;
      endcase
      if (reached) break;
    end
  endtask

  task automatic power_on(input real scale, input int amp_code);
    rst_n = 1'b0;
    dut.u_analog.corner_scale = scale;
    dut.u_analog.amp_code = amp_code;
    #(20000.0 / REF_MHZ);
    @(negedge ref_clk);
    rst_n = 1'b1;
    reset_ns = $realtime;
  endtask

  task automatic write(input logic [3:0] address, input logic [7:0] data);
    int waited = 0;
    @(posedge host_clk);
    reg_addr = address;
    reg_data = data;
    reg_write = 1'b1;
    reg_req = 1'b1;
    while (reg_ack !== 1'b1 && waited < 100) begin
      @(posedge host_clk);
      waited++;
    end
    @(posedge host_clk);
    reg_req = 1'b0;
    while (reg_ack !== 1'b0 && waited < 200) begin
      @(posedge host_clk);
      waited++;
    end
    if (waited >= 100) $display("behav: note no handshake for address %0d", address);
  endtask

  // output period from two rising edges, after the select has settled
  task automatic output_period(output real period_ns);
    real first;
    repeat (64) @(posedge dut.clk_logic);
    @(posedge clk_out_p);
    first = $realtime;
    repeat (8) @(posedge clk_out_p);
    period_ns = ($realtime - first) / 8.0;
  endtask

  string names[5] = '{"logic_reset", "startup_end", "amp_end", "search_end", "pump"};

  initial begin
    bit  reached;
    int  cycles;
    real period_ns;
    real settled_ns;

    $display("behav: figure logic_period_ns %0.6f", 2000.0 / REF_MHZ);

    // typical: the whole sequence and the lock
    power_on(CODE_0_SCALE, 13);
    event_at("reset");
    foreach (names[index]) begin
      wait_logic(index, CYCLE_LIMIT, reached, cycles);
      if (reached) event_at(names[index]);
    end
    $display("behav: figure band_code %0d", dut.u_analog.band_code(dut.band));
    fork
      begin
        wait (dut.settled === 1'b1);
        event_at("settled");
      end
      begin
        wait_logic(5, CYCLE_LIMIT, reached, cycles);
        if (reached) begin
          event_at("lock");
          $display("behav: figure lock_cycles %0d", cycles);
        end
      end
    join
    output_period(period_ns);
    $display("behav: mode 0 %0.6f", period_ns * dut.u_analog.frequency_ghz);

    // post-divider modes through the control register, select 3 among them, then back to /1
    write(4'd0, 8'd2);
    output_period(period_ns);
    $display("behav: mode 2 %0.6f", period_ns * dut.u_analog.frequency_ghz);
    write(4'd0, 8'd1);
    output_period(period_ns);
    $display("behav: mode 1 %0.6f", period_ns * dut.u_analog.frequency_ghz);
    write(4'd0, 8'd3);
    output_period(period_ns);
    $display("behav: mode 3 %0.6f", period_ns * dut.u_analog.frequency_ghz);
    write(4'd0, 8'd0);
    output_period(period_ns);
    $display("behav: mode 0 %0.6f", period_ns * dut.u_analog.frequency_ghz);
    $display("behav: figure lol %0d", lol);
    $display("behav: figure cal_fail %0d", cal_fail);

    // no tail code reaches the swing target
    power_on(1.0, UNREACHABLE_CODE);
    $display("behav: case cal_fail");
    wait_logic(4, CYCLE_LIMIT, reached, cycles);
    if (reached) event_at("pump");
    $display("behav: figure cal_fail %0d", cal_fail);

    $display("behav: end");
    $finish;
  end

endmodule
