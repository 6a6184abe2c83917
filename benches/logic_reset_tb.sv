`timescale 1ns/1ps

module logic_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cfg_we = 1'b0;
  logic [2:0] cfg_addr = 3'd0;
  logic [7:0] cfg_wdata = 8'h00;
  logic       sign = 1'b0, win = 1'b0, vlow = 1'b0, vhigh = 1'b0;

  logic [7:0] cfg_rdata;
  logic       en, ra_en, hold, acq, cp_en, div_rst, lock, cal_err;
  logic [4:0] band, nsel;
  logic [6:0] trim;
  logic [3:0] icp;
  logic [1:0] vsel;

  int unknowns = 0;

  dectile_ctrl dut (.*);

  always #2 clk = ~clk;

  task automatic check(input string when);
    logic [47:0] outputs;
    outputs = {cfg_rdata, en, band, nsel, trim, icp, vsel, ra_en, hold, acq, cp_en, div_rst, lock, cal_err};
    for (int i = 0; i < $bits(outputs); i++) begin
      if ($isunknown(outputs[i])) begin
        unknowns++;
        $display("unknown output bit %0d %s (cfg_addr %0d)", i, when, cfg_addr);
      end
    end
  endtask

  task automatic check_registers(input string when);
    for (int address = 0; address < 8; address++) begin
      cfg_addr = 3'(address);
      #0.1;
      check(when);
    end
    cfg_addr = 3'd0;
  endtask

  initial begin
    rst_n = 1'b0;

    // in reset, before and after clock edges
    #1 check_registers("in reset before a clock edge");
    repeat (3) @(negedge clk);
    check_registers("in reset");

    // released and idle
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    check_registers("after release");

    // enabled for a few cycles
    cfg_we = 1'b1;
    cfg_wdata = 8'h1f;
    @(negedge clk);
    cfg_we = 1'b0;
    repeat (8) @(negedge clk);
    check_registers("after enable");

    // reset again while running
    rst_n = 1'b0;
    #1 check_registers("in a second reset");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
