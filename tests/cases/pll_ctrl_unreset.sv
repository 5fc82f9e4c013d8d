// Control logic stand-in whose lock flag has no reset.
module pll_ctrl (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       reg_sel,
  input  logic       reg_write,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  input  logic       div_clk,
  input  logic [9:0] cnt,
  input  logic       late,
  output logic [4:0] band,
  output logic [4:0] icp,
  output logic [3:0] p,
  output logic       s,
  output logic       hold,
  output logic [1:0] sel,
  output logic       cal,
  output logic       div_rst,
  output logic       cp_en,
  output logic       cnt_en,
  output logic       cnt_clr,
  output logic       bias_en,
  output logic       ring_en,
  output logic       locked,
  output logic       cal_fail,
  output logic       droop
);

  logic [5:0] timer;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      timer <= '0;
    else
      timer <= timer + 1'b1;
  end

  // Left out of reset on purpose, so the reset test must count it.
  always_ff @(posedge clk_ref)
    locked <= locked || cp_en;

  assign reg_rdata = '0;
  assign band      = 5'd16;
  assign icp       = 5'd16;
  assign p         = 4'd5;
  assign s         = 1'b0;
  assign hold      = 1'b1;
  assign sel       = 2'b01;
  assign cal       = 1'b1;
  assign div_rst   = 1'b1;
  assign cp_en     = 1'b0;
  assign cnt_en    = timer[5];
  assign cnt_clr   = !timer[5];
  assign bias_en   = 1'b1;
  assign ring_en   = 1'b1;
  assign cal_fail  = 1'b0;
  assign droop     = 1'b0;

endmodule
