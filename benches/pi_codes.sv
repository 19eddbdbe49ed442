// Interpolator code sequence of dll_ctrl: PICODE steps the applied code once round the circle.
`timescale 1ns/1ps
module pi_codes;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [2:0]  reg_addr = 3'd3;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;
  logic [3:0]  sele, selo;
  logic [15:0] weight;
  logic [15:0] reg_rdata;
  logic        regen, regfast, preset, fastsel, pd_en, lock, cal_fail;
  logic [2:0]  band;

  dll_ctrl dut (
    .clk(clk), .rst_n(rst_n), .fld(8'h00), .vhi(1'b0), .vlo(1'b0), .clkloss(1'b0),
    .regen(regen), .regfast(regfast), .preset(preset), .fastsel(fastsel), .pd_en(pd_en),
    .band(band), .sele(sele), .selo(selo), .weight(weight), .lock(lock), .cal_fail(cal_fail),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata)
  );

  always #1 clk = ~clk;

  // one line per CKDIV cycle, after the edge
  int cycle = 0;
  always @(posedge clk) begin
    #0.1;
    if (rst_n) begin
      $display("state %0d %0d %b %b %b", cycle, dut.code_q, sele, selo, weight);
      cycle++;
    end
  end

  // A target half the circle away or more is reached the other way round, so the
  // code is walked up in quarters.
  task automatic walk_to(input logic [6:0] target);
    @(negedge clk);
    reg_wdata = {9'd0, target};
    reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
    do @(negedge clk); while (!(dut.code_q == target && dut.settled));
  endtask

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    walk_to(7'd32);
    walk_to(7'd64);
    walk_to(7'd96);
    walk_to(7'd0);
    repeat (2) @(negedge clk);
    $display("done");
    $finish;
  end
endmodule
