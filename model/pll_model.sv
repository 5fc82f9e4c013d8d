// Control logic, analog model and reference of the whole PLL.
`timescale 1s / 1fs

module pll_model
  import analog_params::*;
(
  input  logic       rst_n,
  input  logic       reg_sel,
  input  logic       reg_write,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  input  logic       first_late,
  input  real        supply,
  output logic       ref_clk,
  output logic       clk_out,
  output logic       locked,
  output logic       cal_fail,
  output logic [4:0] band,
  output logic [4:0] icp,
  output real        vctrl
);

  // REFERENCE
  initial begin
    ref_clk = 1'b0;
    wait (loaded);
    forever #(0.5 / ref_hz) ref_clk = !ref_clk;
  end

  // CONTROL LOGIC
  logic       div_clk;
  logic [9:0] cnt;
  logic [3:0] p;
  logic       s, hold, cal, div_rst, cp_en, cnt_en, cnt_clr, bias_en, ring_en, droop, late;
  logic [1:0] sel;
  real        phase;

  pll_ctrl ctrl (
    .clk_ref  (ref_clk),
    .rst_n    (rst_n),
    .reg_sel  (reg_sel),
    .reg_write(reg_write),
    .reg_addr (reg_addr),
    .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata),
    .div_clk  (div_clk),
    .cnt      (cnt),
    .late     (late),
    .band     (band),
    .icp      (icp),
    .p        (p),
    .s        (s),
    .hold     (hold),
    .sel      (sel),
    .cal      (cal),
    .div_rst  (div_rst),
    .cp_en    (cp_en),
    .cnt_en   (cnt_en),
    .cnt_clr  (cnt_clr),
    .bias_en  (bias_en),
    .ring_en  (ring_en),
    .locked   (locked),
    .cal_fail (cal_fail),
    .droop    (droop)
  );

  // ANALOG PART
  pll_analog analog (
    .ref_clk   (ref_clk),
    .clk_out   (clk_out),
    .div_clk   (div_clk),
    .band      (band),
    .icp       (icp),
    .p         (p),
    .s         (s),
    .hold      (hold),
    .sel       (sel),
    .cal       (cal),
    .div_rst   (div_rst),
    .cp_en     (cp_en),
    .cnt_en    (cnt_en),
    .cnt_clr   (cnt_clr),
    .bias_en   (bias_en),
    .ring_en   (ring_en),
    .cnt       (cnt),
    .first_late(first_late),
    .supply    (supply),
    .late      (late),
    .vctrl     (vctrl),
    .phase     (phase)
  );

  // DEFINED OUTPUTS
  // The logic's outputs are checked half a cycle after each reference edge, once a reset has
  // been released, and one failure is counted for every run of cycles with an unknown output.
  // Icarus gets $isunknown wrong on vectors wider than 32 bits, so the parity is tested instead.
  logic reset_seen, unknown;
  logic [35:0] outputs;

  assign outputs = {reg_rdata, band, icp, p, s, hold, sel, cal, div_rst, cp_en, cnt_en, cnt_clr,
                    bias_en, ring_en, locked, cal_fail, droop};

  initial begin
    reset_seen = 1'b0;
    unknown    = 1'b0;
  end

  always @(posedge rst_n) reset_seen = 1'b1;

  always @(negedge ref_clk)
    if (reset_seen) begin
      if (^outputs === 1'bx) begin
        if (!unknown)
          fail($sformatf("unknown output of pll_ctrl, %b", outputs));
        unknown = 1'b1;
      end else
        unknown = 1'b0;
    end

endmodule
