`timescale 1ns/1ps

module pll_ctrl_reset_tb;

  localparam int OUTPUT_BITS = 36;
  localparam int START_LIMIT = 2000;   // reference cycles allowed before the first count window
  localparam int REGISTERS   = 8;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       reg_sel = 1'b0;
  logic       reg_write = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       div_clk = 1'b0;
  logic [9:0] cnt = 10'd0;
  logic       late = 1'b1;             // high throughout, against the unarmed droop path

  logic [7:0] reg_rdata;
  logic [4:0] band, icp;
  logic [3:0] p;
  logic       s, hold;
  logic [1:0] sel;
  logic       cal, div_rst, cp_en, cnt_en, cnt_clr, bias_en, ring_en, locked, cal_fail, droop;

  int unknown_outputs = 0;

  pll_ctrl dut (.*);

  // CLOCKS
  always #2.0 clk_ref = ~clk_ref;
  always #2.1 div_clk = ~div_clk;

  // CHECK POINT
  // Outputs are sampled just before a rising reference edge, where they have settled.
  task automatic check(input string point);
    logic [OUTPUT_BITS-1:0] outputs;
    int unknown;
    outputs = {reg_rdata, band, icp, p, s, hold, sel, cal, div_rst, cp_en, cnt_en, cnt_clr,
               bias_en, ring_en, locked, cal_fail, droop};
    unknown = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if ($isunknown(outputs[i]))
        unknown++;
    if (unknown != 0)
      $display("%s: %0d unknown output bits (%b)", point, unknown, outputs);
    unknown_outputs += unknown;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk_ref);
    #3.5;
  endtask

  // Every address is read once, with the read data checked in the cycle after the request.
  task automatic read_all(input string point);
    for (int address = 0; address < REGISTERS; address++) begin
      @(negedge clk_ref);
      reg_sel  = 1'b1;
      reg_addr = 4'(address);
      @(posedge clk_ref);
      #0.1;
      reg_sel = 1'b0;
      #3.4;
      check($sformatf("%s, address %0d", point, address));
    end
  endtask

  initial begin
    // RESET FROM POWER-UP
    cycles(1);
    check("first cycle of reset");
    cycles(3);
    check("end of reset");

    rst_n = 1'b1;
    cycles(1);
    check("first cycle after release");
    cycles(2);
    check("third cycle after release");
    cycles(20);
    check("start-up");
    read_all("registers after release");

    // RESET IN THE MIDDLE OF A CALIBRATION
    for (int i = 0; i < START_LIMIT && cnt_en !== 1'b1; i++)
      cycles(1);
    if (cnt_en !== 1'b1)
      $fatal(1, "no count window within %0d cycles, calibration never started", START_LIMIT);
    cycles(5);
    check("calibration before reset");

    rst_n = 1'b0;
    #0.2;
    check("asynchronous reset in calibration");
    cycles(2);
    check("reset in calibration");

    rst_n = 1'b1;
    cycles(1);
    check("first cycle after second release");
    cycles(2);
    check("third cycle after second release");
    read_all("registers after second release");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
