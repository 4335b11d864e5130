`timescale 1ps / 1ps

module reset_tb;

  logic       rst_n = 1'b0;
  logic       cfg_clk = 1'b0;
  logic       ref_clk = 1'b0;
  logic       fb_clk = 1'b0;
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [3:0] paddr = 4'h0;
  logic [7:0] pwdata = 8'h00;
  logic       inwin = 1'b0;

  logic [7:0] prdata;
  logic       pready;
  logic       pslverr;
  logic       pd;
  logic       preset;
  logic       cp_en;
  logic [2:0] band;
  logic [1:0] div_sel;
  logic       locked;

  // unrelated clock rates
  always #5000 cfg_clk = !cfg_clk;
  always #2000 ref_clk = !ref_clk;
  always #1550 fb_clk = !fb_clk;

  bunsync_ctrl dut (.*);

  wire [20:0] outputs = {prdata, pready, pslverr, pd, preset, cp_en, band, div_sel, locked};

  integer unknown = 0;
  logic [20:0] seen = '0;

  task automatic check(input string point);
    integer count = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        count++;
        seen[i] = 1'b1;
      end
    $display("%s: %0d unknown output bits", point, count);
  endtask

  initial begin
    #200000;
    rst_n = 1'b1;
    #20000  check("20 ns after reset");
    #80000  check("100 ns after reset");
    #400000 check("500 ns after reset");
    #1500000 check("2000 ns after reset");
    for (int i = 0; i < $bits(outputs); i++)
      unknown += seen[i];
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
