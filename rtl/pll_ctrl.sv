// Control logic of the Cacora PLL.
module pll_ctrl #(
  parameter int BIAS_CYCLES      = 12,
  parameter int RING_CYCLES      = 4,
  parameter int HOLD_CYCLES      = 14,
  parameter int SEARCH_SETTLE    = 2,
  parameter int SEARCH_WINDOW    = 16,
  parameter int TRIM_WINDOW      = ctrl_calibration::TRIM_WINDOW,
  parameter int LOCK_WINDOW      = 32,
  parameter int LOCK_SET_WINDOWS = 8,
  parameter int TRIM_GAIN        = ctrl_calibration::TRIM_GAIN,
  parameter int ICP_OFFSET       = ctrl_calibration::ICP_OFFSET,
  parameter int DROOP_WINDOW     = 8,
  parameter int DROOP_LIMIT      = 250,
  parameter int DROOP_QUIET      = 32,
  parameter int RESET_CHANNEL    = 0
) (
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

  logic       rst_sync_n;
  logic [3:0] channel;
  logic       channel_write;
  logic       relock_en, band_force, icp_force, droop_en;
  logic [4:0] band_force_value, icp_force_value;
  logic       calibrating;
  logic       lost;
  logic       restart;
  logic       droop_onset, expired, mask;

  assign restart = channel_write || (lost && relock_en);

  // MERGED LOOP CONTROLS
  // The droop sequence acts only in RUN, where the sequencer holds cal, div_rst and cnt_en low
  // and cp_en and cnt_clr high, and its own outputs rest at those levels otherwise.
  logic sequencer_cal, sequencer_div_rst, sequencer_cp_en, sequencer_cnt_en, sequencer_cnt_clr;
  logic droop_cal, droop_div_rst, droop_cp_en, droop_cnt_en, droop_cnt_clr;

  assign cal     = sequencer_cal || droop_cal;
  assign div_rst = sequencer_div_rst || droop_div_rst;
  assign cnt_en  = sequencer_cnt_en || droop_cnt_en;
  assign cp_en   = sequencer_cp_en && droop_cp_en;
  assign cnt_clr = sequencer_cnt_clr && droop_cnt_clr;

  // DIVIDER SETTING, N = 10 + channel = 2p + s
  assign p = 4'd5 + {1'b0, channel[3:1]};
  assign s = channel[0];

  ctrl_reset_sync reset_sync (
    .clk       (clk_ref),
    .rst_n     (rst_n),
    .rst_sync_n(rst_sync_n)
  );

  ctrl_registers #(
    .RESET_CHANNEL(RESET_CHANNEL)
  ) registers (
    .clk             (clk_ref),
    .rst_n           (rst_sync_n),
    .reg_sel         (reg_sel),
    .reg_write       (reg_write),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_rdata       (reg_rdata),
    .locked          (locked),
    .cal_fail        (cal_fail),
    .calibrating     (calibrating),
    .lock_lost_event (lost),
    .droop_event     (droop_onset),
    .band            (band),
    .icp             (icp),
    .channel         (channel),
    .channel_write   (channel_write),
    .relock_en       (relock_en),
    .band_force      (band_force),
    .icp_force       (icp_force),
    .droop_en        (droop_en),
    .band_force_value(band_force_value),
    .icp_force_value (icp_force_value)
  );

  ctrl_sequencer #(
    .BIAS_CYCLES  (BIAS_CYCLES),
    .RING_CYCLES  (RING_CYCLES),
    .HOLD_CYCLES  (HOLD_CYCLES),
    .SEARCH_SETTLE(SEARCH_SETTLE),
    .SEARCH_WINDOW(SEARCH_WINDOW),
    .TRIM_WINDOW  (TRIM_WINDOW),
    .TRIM_GAIN    (TRIM_GAIN),
    .ICP_OFFSET   (ICP_OFFSET)
  ) sequencer (
    .clk             (clk_ref),
    .rst_n           (rst_sync_n),
    .channel         (channel),
    .restart         (restart),
    .band_force      (band_force),
    .band_force_value(band_force_value),
    .icp_force       (icp_force),
    .icp_force_value (icp_force_value),
    .cnt             (cnt),
    .band            (band),
    .icp             (icp),
    .hold            (hold),
    .sel             (sel),
    .cal             (sequencer_cal),
    .div_rst         (sequencer_div_rst),
    .cp_en           (sequencer_cp_en),
    .cnt_en          (sequencer_cnt_en),
    .cnt_clr         (sequencer_cnt_clr),
    .bias_en         (bias_en),
    .ring_en         (ring_en),
    .cal_fail        (cal_fail),
    .calibrating     (calibrating)
  );

  ctrl_lock_detect #(
    .LOCK_WINDOW     (LOCK_WINDOW),
    .LOCK_SET_WINDOWS(LOCK_SET_WINDOWS)
  ) lock_detect (
    .clk_ref(clk_ref),
    .rst_n  (rst_sync_n),
    .div_clk(div_clk),
    .run    (sequencer_cp_en),
    .restart(restart),
    .mask   (mask),
    .drop   (expired),
    .locked (locked),
    .lost   (lost)
  );

  ctrl_droop #(
    .DROOP_WINDOW(DROOP_WINDOW),
    .DROOP_LIMIT (DROOP_LIMIT),
    .DROOP_QUIET (DROOP_QUIET)
  ) droop_tracking (
    .clk        (clk_ref),
    .rst_n      (rst_sync_n),
    .late       (late),
    .droop_en   (droop_en),
    .locked     (locked),
    .loop_closed(sequencer_cp_en),
    .restart    (restart),
    .channel    (channel),
    .cnt        (cnt),
    .onset      (droop_onset),
    .expired    (expired),
    .mask       (mask),
    .droop      (droop),
    .cp_en      (droop_cp_en),
    .cal        (droop_cal),
    .div_rst    (droop_div_rst),
    .cnt_en     (droop_cnt_en),
    .cnt_clr    (droop_cnt_clr)
  );

endmodule
