// Directed sequence test of dll_ctrl around a toy line and loop
`timescale 1ns / 1ps

module tb_dll_ctrl_sequence;

  // Toy line, delay in ps against band and VCTRL in volts
  localparam real V_LOW    = 0.300;
  localparam real V_MID    = 0.375;
  localparam real V_SEARCH = 0.410;
  localparam real V_HIGH   = 0.450;

  function automatic real line_delay(input int band_code, input real vctrl);
    return 215.0 * (1.10 ** band_code) * (1.0 + 2.6 * (V_HIGH - vctrl));
  endfunction

  logic        clk = 1'b0;
  logic        clock_on = 1'b1;
  logic        rst_n = 1'b0;
  logic [7:0]  fld = 8'h00;
  logic        vhi = 1'b0;
  logic        vlo = 1'b0;
  logic        clkloss = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;

  logic        regen, regfast, preset, fastsel, pd_en, lock, cal_fail;
  logic [2:0]  band;
  logic [3:0]  sele, selo;
  logic [15:0] weight, reg_rdata;

  dll_ctrl dut (
    .clk, .rst_n, .fld, .vhi, .vlo, .clkloss,
    .regen, .regfast, .preset, .fastsel, .pd_en, .band, .sele, .selo, .weight,
    .lock, .cal_fail, .reg_addr, .reg_wdata, .reg_we, .reg_rdata
  );

  always #1.25 if (clock_on) clk = ~clk;

  // Loop and detector
  real period = 280.0;
  real vctrl = 0.0;
  real search_bias = 0.0;
  int  dead_line = 0;
  bit  forced = 1'b0;
  logic [7:0] forced_pattern = 8'h00;

  function automatic logic [7:0] pattern(input real ratio);
    real phase;
    for (int tap = 1; tap <= 8; tap++) begin
      phase = tap * ratio / 8.0;
      phase = phase - $floor(phase);
      pattern[tap-1] = phase >= 0.5;
    end
  endfunction

  always @(negedge clk) begin
    real ratio;
    if (preset)     vctrl = vctrl + 0.3 * ((fastsel ? V_SEARCH : V_MID) - vctrl);
    else if (pd_en) vctrl = vctrl + 0.125 * (line_delay(band, vctrl) / period - 1.0);
    if (vctrl > 0.55) vctrl = 0.55;
    if (vctrl < 0.20) vctrl = 0.20;
    ratio = line_delay(band, vctrl) / period + (fastsel ? search_bias : 0.0);
    if (forced)              fld = forced_pattern;
    else if (!regen)         fld = 8'h00;
    else if (dead_line != 0) fld = dead_line > 0 ? 8'hff : 8'h00;
    else                     fld = pattern(ratio);
    vhi = vctrl > V_HIGH;
    vlo = vctrl < V_LOW;
  end

  int failures = 0;
  int cycle = 0;
  int lock_cycle = -1;

  always @(posedge clk) cycle++;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic write(input logic [2:0] address, input logic [15:0] data);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we    = 1'b0;
  endtask

  task automatic read(input logic [2:0] address, output logic [15:0] data);
    @(negedge clk);
    reg_addr = address;
    @(negedge clk);
    data = reg_rdata;
  endtask

  task automatic start(input real new_period);
    rst_n       = 1'b0;
    period      = new_period;
    search_bias = 0.0;
    dead_line   = 0;
    forced      = 1'b0;
    vctrl       = 0.0;
    repeat (3) @(negedge clk);
    rst_n      = 1'b1;
    cycle      = 0;
    lock_cycle = -1;
    // the reset synchroniser ignores writes for two more edges
    repeat (2) @(negedge clk);
  endtask

  task automatic run_until_lock(input int limit);
    int count = 0;
    while (!lock && !cal_fail && count < limit) begin
      @(negedge clk);
      count++;
    end
    if (lock) lock_cycle = cycle;
  endtask

  task automatic run_until_unlock(input int limit);
    int count = 0;
    while (lock && count < limit) begin
      @(negedge clk);
      count++;
    end
  endtask

  task automatic run_until_fail(input int limit);
    int count = 0;
    while (!cal_fail && count < limit) begin
      @(negedge clk);
      count++;
    end
  endtask

  task automatic expect_lock(input string name, input int expected_band, input int cycle_limit);
    run_until_lock(4000);
    check(lock === 1'b1, {name, ": no lock"});
    check(band == 3'(expected_band), $sformatf("%s: band %0d, expected %0d", name, band, expected_band));
    check(lock_cycle >= 0 && lock_cycle <= cycle_limit, $sformatf("%s: lock after %0d cycles", name, lock_cycle));
    check(vctrl > V_LOW && vctrl < V_HIGH, $sformatf("%s: VCTRL %0.3f outside the window", name, vctrl));
    check(preset === 1'b0 && pd_en === 1'b1 && cal_fail === 1'b0, {name, ": controls in lock"});
    $display("case %s: band %0d lock_cycle %0d vctrl %0.3f", name, band, lock_cycle, vctrl);
  endtask

  task automatic expect_cal_fail(input string name);
    run_until_fail(4000);
    check(cal_fail === 1'b1, {name, ": no CAL_FAIL"});
    repeat (50) @(negedge clk);
    check(cal_fail === 1'b1 && lock === 1'b0 && preset === 1'b1 && fastsel === 1'b0
          && pd_en === 1'b0, {name, ": CAL_FAIL not held with its controls"});
    $display("case %s: CAL_FAIL at cycle %0d, band %0d", name, cycle, band);
  endtask

  logic [15:0] data;

  initial begin
    // search keeps the slowest band that reaches the period at the search level
    start(280.0);
    expect_lock("normal_280ps", 1, 160);
    repeat (300) @(negedge clk);
    check(lock === 1'b1, "normal_280ps: lock dropped");
    read(3'd1, data);
    check(data[11:8] == 4'd9 && data[7:4] == 4'd0 && data[13:12] == 2'd0,
          $sformatf("normal_280ps: STATUS %h", data));

    start(250.0);
    expect_lock("normal_250ps", 0, 160);
    start(312.5);
    expect_lock("normal_312ps", 2, 160);
    start(460.0);
    expect_lock("slow_input_460ps", 6, 160);

    // shorter window
    start(280.0);
    write(3'd4, 16'd4);
    expect_lock("window_4", 1, 120);

    // input above the range, band 0 still too slow at the check
    start(200.0);
    expect_cal_fail("fast_input_200ps");
    check(band == 3'd0, "fast_input_200ps: band");

    // restart from CAL_FAIL after the input came back into range
    period = 280.0;
    write(3'd0, 16'h0003);
    repeat (2) @(negedge clk);
    check(cal_fail === 1'b0, "restart: CAL_FAIL still high");
    expect_lock("restart", 1, 1000);

    // input below the range, band 7 pinned at the slow edge
    start(600.0);
    expect_cal_fail("slow_input_600ps");
    check(band == 3'd7, "slow_input_600ps: band");

    // far below the range every band is under T/2 at the search level, which reads as a
    // stopped line, so the search ends on band 0 and the check fails
    start(700.0);
    expect_cal_fail("slow_input_700ps");
    check(band == 3'd0, "slow_input_700ps: band");

    // dead line, stopped low and stopped high
    start(280.0);
    dead_line = -1;
    expect_cal_fail("stopped_low");
    start(280.0);
    dead_line = 1;
    expect_cal_fail("stopped_high");

    // a search biased fast picks band 3, which pins at VHI, then band 2 locks
    start(280.0);
    search_bias = -0.2;
    expect_lock("pinned_fast_edge", 2, 400);
    read(3'd1, data);
    check(data[13:12] == 2'd0, "pinned_fast_edge: retry count not cleared in lock");

    // a search biased slow picks band 0, which pins at VLO, then band 1 locks
    start(312.5);
    search_bias = 0.2;
    expect_lock("pinned_slow_edge", 1, 400);

    // band override
    start(280.0);
    write(3'd2, 16'h0020);
    write(3'd0, 16'h0005);
    expect_lock("override_band_2", 2, 1000);

    // frequency step in lock pins VCTRL at VHI, one loss of lock, band 0
    start(280.0);
    expect_lock("before_step", 1, 160);
    period = 225.0;
    run_until_unlock(100);
    check(lock === 1'b0, "frequency step: lock held");
    lock_cycle = -1;
    cycle = 0;
    expect_lock("after_step", 0, 200);
    read(3'd1, data);
    check(data[7:4] == 4'd1, $sformatf("after_step: loss count %0d", data[7:4]));
    write(3'd1, 16'h00f0);
    read(3'd1, data);
    check(data[7:4] == 4'd0, "loss count not cleared");

    // false lock at 2T
    start(280.0);
    expect_lock("before_false_lock", 1, 160);
    forced_pattern = pattern(2.0);
    forced = 1'b1;
    repeat (12) @(negedge clk);
    check(lock === 1'b0 && preset === 1'b1 && fastsel === 1'b1, "false lock not corrected from preset");
    forced = 1'b0;
    lock_cycle = -1;
    cycle = 0;
    expect_lock("after_false_lock", 1, 200);
    read(3'd1, data);
    check(data[3] === 1'b1, "false lock not recorded in STATUS");

    // clock loss: lock and pd_en drop with no clock, recalibration when it returns
    start(280.0);
    expect_lock("before_clock_loss", 1, 160);
    @(posedge clk);
    #0.5 clock_on = 1'b0;
    #1 clkloss = 1'b1;
    #0.1 check(lock === 1'b0 && pd_en === 1'b0, "clock loss: lock or pd_en still high");
    #20 clock_on = 1'b1;
    repeat (3) @(negedge clk);
    check(lock === 1'b0 && pd_en === 1'b0, "clock loss: lock or pd_en high while CLKLOSS is high");
    clkloss = 1'b0;
    lock_cycle = -1;
    cycle = 0;
    expect_lock("after_clock_loss", 1, 200);
    read(3'd1, data);
    check(data[2] === 1'b1, "clock loss not recorded in STATUS");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
