// Directed test of the dll_ctrl interpolator decode and register block
`timescale 1ns / 1ps

module tb_dll_ctrl_units;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  fld = 8'b1111_0000;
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

  always #1.25 clk = ~clk;

  int failures = 0;

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL %s", what);
  endtask

  // Reference decode, as the interpolator bench decodes a code
  function automatic logic [23:0] reference(input int code);
    int segment, fine, pairsel, oddseg, esel, osel, count;
    logic [15:0] units;
    segment = code / 16;
    fine    = code % 16;
    pairsel = segment / 2;
    oddseg  = segment % 2;
    esel    = pairsel;
    osel    = (pairsel + oddseg) % 4;
    count   = fine + oddseg * (16 - 2 * fine);
    for (int unit = 1; unit <= 16; unit++) units[unit-1] = unit <= count;
    return {4'(1 << esel), 4'(1 << osel), units};
  endfunction

  function automatic bit thermometer(input logic [15:0] value);
    return ((value + 17'd1) & value) == 0;
  endfunction

  function automatic bit one_hot(input logic [3:0] value);
    return value != 0 && (value & (value - 4'd1)) == 0;
  endfunction

  function automatic bit single_bit(input logic [15:0] value);
    return value != 0 && (value & (value - 16'd1)) == 0;
  endfunction

  // Step monitor
  // Every change of the interpolator inputs must be one unit of the thermometer, or one select
  // of a pair that carries no weight at that moment.
  logic [3:0]  last_sele, last_selo;
  logic [15:0] last_weight;
  bit          watching = 1'b0;
  int          unit_steps = 0;
  int          select_steps = 0;

  always @(posedge clk)
    if (watching) begin
      if (!one_hot(sele) || !one_hot(selo) || !thermometer(weight))
        fail($sformatf("invalid interpolator input sele=%b selo=%b weight=%h", sele, selo, weight));
      if (sele != last_sele) begin
        select_steps++;
        if (selo != last_selo || weight != last_weight || weight != 16'h0000)
          fail($sformatf("SELE %b -> %b with weight %h", last_sele, sele, weight));
      end else if (selo != last_selo) begin
        select_steps++;
        if (weight != last_weight || weight != 16'hffff)
          fail($sformatf("SELO %b -> %b with weight %h", last_selo, selo, weight));
      end else if (weight != last_weight) begin
        unit_steps++;
        if (!single_bit(weight ^ last_weight))
          fail($sformatf("weight %h -> %h is more than one unit", last_weight, weight));
      end
      last_sele   = sele;
      last_selo   = selo;
      last_weight = weight;
    end

  // Register access, one write or read a cycle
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

  task automatic expect_read(input logic [2:0] address, input logic [15:0] mask,
                             input logic [15:0] expected, input string what);
    logic [15:0] data;
    read(address, data);
    if ((data & mask) !== expected)
      fail($sformatf("%s: address %0d read %h, expected %h under mask %h", what, address, data,
                     expected, mask));
  endtask

  // Cycles from a target write until the outputs sit on the target's decode
  task automatic settle_on(input int code, input int limit, output int cycles);
    cycles = 0;
    while ({sele, selo, weight} !== reference(code) && cycles <= limit) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  int codes_checked = 0;
  int cycles;
  logic [15:0] data;

  initial begin
    repeat (4) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // reset values
    expect_read(3'd0, 16'hffff, 16'h0001, "CTRL after reset");
    expect_read(3'd2, 16'h0070, 16'h0000, "BAND override after reset");
    expect_read(3'd3, 16'hffff, 16'h0000, "PICODE after reset");
    expect_read(3'd4, 16'hffff, 16'h0010, "WINDOW after reset");
    for (int address = 5; address < 8; address++)
      expect_read(3'(address), 16'hffff, 16'h0000, "unused address");
    if ({sele, selo, weight} !== reference(0)) fail("interpolator inputs after reset");

    // writable fields and read-only bits
    write(3'd0, 16'hfff5);
    expect_read(3'd0, 16'hffff, 16'h0005, "CTRL override written");
    write(3'd0, 16'h0009);
    expect_read(3'd0, 16'hffff, 16'h0009, "CTRL hold written");
    write(3'd0, 16'h0001);
    expect_read(3'd0, 16'hffff, 16'h0001, "CTRL cleared");
    write(3'd2, 16'hffff);
    expect_read(3'd2, 16'hfff0, 16'h0070, "BAND override written");
    write(3'd2, 16'h0030);
    expect_read(3'd2, 16'hfff0, 16'h0030, "BAND override rewritten");
    write(3'd4, 16'hffff);
    expect_read(3'd4, 16'hffff, 16'h003f, "WINDOW written");
    write(3'd4, 16'h0010);
    expect_read(3'd4, 16'hffff, 16'h0010, "WINDOW restored");

    // read data follows the address by one cycle
    @(negedge clk);
    reg_addr = 3'd4;
    @(negedge clk);
    reg_addr = 3'd0;
    if (reg_rdata !== 16'h0010) fail("read latency of WINDOW");
    @(negedge clk);
    if (reg_rdata !== 16'h0001) fail("read latency of CTRL");

    // enable off and on
    write(3'd0, 16'h0000);
    @(negedge clk);
    if (regen !== 1'b0 || preset !== 1'b1 || fastsel !== 1'b0 || pd_en !== 1'b0)
      fail("controls with the controller disabled");
    expect_read(3'd1, 16'h0f00, 16'h0000, "STATUS state with the controller disabled");
    write(3'd0, 16'h0001);
    @(negedge clk);
    if (regen !== 1'b1 || regfast !== 1'b1) fail("regulator start after enable");

    // clock-loss flag and its clear
    @(negedge clk);
    #0.3 clkloss = 1'b1;
    #0.1 if (lock !== 1'b0 || pd_en !== 1'b0) fail("lock or pd_en high with CLKLOSS");
    #0.3 clkloss = 1'b0;
    repeat (2) @(negedge clk);
    expect_read(3'd1, 16'h0004, 16'h0004, "STATUS CLKLOSS seen");
    write(3'd1, 16'h0004);
    expect_read(3'd1, 16'h0004, 16'h0000, "STATUS CLKLOSS seen cleared");

    // every code, upward from reset, with the step monitor on
    last_sele   = sele;
    last_selo   = selo;
    last_weight = weight;
    watching    = 1'b1;
    for (int code = 1; code < 128; code++) begin
      write(3'd3, 16'(code));
      settle_on(code, 4, cycles);
      if (cycles > 4) fail($sformatf("code %0d not reached", code));
      else codes_checked++;
      expect_read(3'd3, 16'h7f7f, 16'(code << 8 | code), $sformatf("PICODE at code %0d", code));
    end

    // wrap to 0, then every code downward from 127
    write(3'd3, 16'd0);
    settle_on(0, 4, cycles);
    if (cycles > 4) fail("wrap from 127 to 0");
    else codes_checked++;
    for (int code = 127; code >= 0; code--) begin
      write(3'd3, 16'(code));
      settle_on(code, 4, cycles);
      if (cycles > 4) fail($sformatf("code %0d not reached going down", code));
    end

    // long moves take the shorter way round, two cycles for a select change
    write(3'd3, 16'd120);
    settle_on(120, 40, cycles);
    if (cycles > 9) fail($sformatf("0 to 120 took %0d cycles", cycles));
    write(3'd3, 16'd5);
    settle_on(5, 40, cycles);
    if (cycles > 15) fail($sformatf("120 to 5 took %0d cycles", cycles));
    write(3'd3, 16'd69);
    settle_on(69, 120, cycles);
    if (cycles < 64 || cycles > 70) fail($sformatf("5 to 69 took %0d cycles", cycles));

    // hold keeps the applied code
    write(3'd0, 16'h0009);
    write(3'd3, 16'd100);
    repeat (20) @(negedge clk);
    if ({sele, selo, weight} !== reference(69)) fail("applied code moved under hold");
    write(3'd0, 16'h0001);
    settle_on(100, 80, cycles);
    if (cycles > 80) fail("code 100 not reached after hold");

    watching = 1'b0;
    $display("pi_codes_checked = %0d", codes_checked);
    $display("pi_unit_steps = %0d", unit_steps);
    $display("pi_select_steps = %0d", select_steps);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
