// Reset test of dll_ctrl: counts unknown output bits at every CKDIV edge after reset release
`timescale 1ns / 1ps

module tb_dll_ctrl_reset;

  localparam int QUIET_CYCLES  = 160;
  localparam int TOGGLE_CYCLES = 240;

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

  // 400 MHz CKDIV
  always #1.25 clk = ~clk;

  wire [49:0] outputs = {regen, regfast, preset, fastsel, pd_en, band, sele, selo, weight,
                         lock, cal_fail, reg_rdata};

  int  unknowns = 0;
  int  edges = 0;
  bit  counting = 1'b0;

  always @(posedge clk)
    if (counting) begin
      edges = edges + 1;
      for (int i = 0; i < $bits(outputs); i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns = unknowns + 1;
    end

  integer seed = 20230;

  initial begin
    // reset held over several edges
    repeat (6) @(posedge clk);
    @(negedge clk);
    rst_n    = 1'b1;
    counting = 1'b1;

    // defined, steady inputs
    repeat (QUIET_CYCLES) @(negedge clk);

    // every input toggled, clock loss as a pulse between edges
    repeat (TOGGLE_CYCLES) begin
      @(negedge clk);
      fld       = 8'($random(seed));
      vhi       = 1'($random(seed));
      vlo       = 1'($random(seed));
      reg_addr  = 3'($random(seed));
      reg_wdata = 16'($random(seed));
      reg_we    = ($random(seed) & 7) == 0;
      if (($random(seed) & 31) == 0) begin
        #0.3 clkloss = 1'b1;
        #0.4 clkloss = 1'b0;
      end
    end

    $display("reset_edges = %0d", edges);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
