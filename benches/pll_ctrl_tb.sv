`timescale 1s / 1fs

module pll_ctrl_tb
  import analog_params::*;
;

  // LOGIC SETTINGS
  localparam int HOLD_CYCLES   = 14;
  localparam int SEARCH_WINDOW = 16;
  localparam int TRIM_WINDOW   = ctrl_calibration::TRIM_WINDOW;
  localparam int TRIM_GAIN     = ctrl_calibration::TRIM_GAIN;
  localparam int ICP_OFFSET    = ctrl_calibration::ICP_OFFSET;
  localparam int CHANNELS      = 11;
  localparam int N_FIRST       = 10;

  // BENCH LIMITS
  localparam real SETTLE_BAND  = 100e-6;  // largest relative error of a settled reference cycle
  localparam real SETTLE_LIMIT = 2e-6;    // s from the channel write
  localparam int  SETTLE_CYCLES = 700;    // reference cycles watched after a write
  localparam int  LOCK_LIMIT   = 1500;    // reference cycles from a write to the lock flag
  localparam int  LOST_LIMIT   = 400;     // reference cycles from a disturbance to loss of lock
  localparam int  QUIET_CYCLES = 1200;    // reference cycles of a steady 0.5% error
  localparam int  COUNT_SLACK  = 2;       // counts of quantisation and hold error in a prediction
  localparam real RUN_LIMIT_S  = 1e-3;

  localparam logic [3:0] ADDR_CHANNEL    = 4'd0;
  localparam logic [3:0] ADDR_CONTROL    = 4'd1;
  localparam logic [3:0] ADDR_STATUS     = 4'd2;
  localparam logic [3:0] ADDR_BAND       = 4'd3;
  localparam logic [3:0] ADDR_ICP        = 4'd4;

  localparam logic [7:0] STATUS_LOCKED        = 8'h01;
  localparam logic [7:0] STATUS_CAL_FAIL      = 8'h02;
  localparam logic [7:0] STATUS_LOCK_LOST     = 8'h04;
  localparam logic [7:0] STATUS_CALIBRATING   = 8'h08;
  localparam logic [7:0] STATUS_CHANNEL_ERROR = 8'h10;
  localparam logic [7:0] RELOCK_ON            = 8'h01;

  // LOGIC AND ANALOG PART
  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       reg_sel = 1'b0;
  logic       reg_write = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       first_late = 1'b0;
  logic       own_div = 1'b0;
  logic       own_on = 1'b0;
  logic [7:0] reg_rdata;
  logic       analog_div, div_clk;
  logic [9:0] cnt;
  logic [4:0] band, icp;
  logic [3:0] p;
  logic       s, hold, cal, div_rst, cp_en, cnt_en, cnt_clr, bias_en, ring_en, locked, cal_fail;
  logic       droop, late;
  logic [1:0] sel;
  logic       clk_out;
  real        vctrl, phase;
  real        supply = 0.0;

  assign div_clk = own_on ? own_div : analog_div;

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

  pll_analog analog (
    .ref_clk   (ref_clk),
    .clk_out   (clk_out),
    .div_clk   (analog_div),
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

  // REFERENCE
  initial begin
    wait (loaded);
    supply = vdd_v;
    forever #(0.5 / ref_hz) ref_clk = !ref_clk;
  end

  initial begin
    #(RUN_LIMIT_S);
    $fatal(1, "bench ran past %.1e s", RUN_LIMIT_S);
  end

  // CHECKS
  int    failures = 0;
  string case_name = "start";

  task automatic check(input bit ok, input string message);
    if (!ok) begin
      failures++;
      $display("FAIL %s at %.4e s: %s", case_name, $realtime, message);
    end
  endtask

  // Model assertions count as failures in the cases where the loop is left undisturbed.
  int model_failures_before;

  task automatic begin_case(input string name);
    case_name = name;
    model_failures_before = assertion_failures;
    if ($test$plusargs("trace"))
      $display("case %s at %.4e s", name, $realtime);
  endtask

  task automatic end_case(input bit model_checked);
    if (model_checked)
      check(assertion_failures == model_failures_before,
            $sformatf("%0d model assertions failed", assertion_failures - model_failures_before));
  endtask

  // REGISTER ACCESS
  real write_time;

  task automatic write_register(input logic [3:0] addr, input logic [7:0] data);
    @(negedge ref_clk);
    reg_sel   = 1'b1;
    reg_write = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(posedge ref_clk);
    write_time = $realtime;
    reg_sel   <= 1'b0;
    reg_write <= 1'b0;
  endtask

  task automatic read_register(input logic [3:0] addr, output logic [7:0] data);
    @(negedge ref_clk);
    reg_sel   = 1'b1;
    reg_write = 1'b0;
    reg_addr  = addr;
    @(posedge ref_clk);
    reg_sel <= 1'b0;
    @(negedge ref_clk);
    data = reg_rdata;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  // CLOSE MONITOR
  // Every close must drop hold, cal and div_rst on the reference edge that raises cp_en, with
  // sel back at the middle tap for the whole pump-code step.
  int   closes = 0;
  int   hold_rises = 0;
  int   lock_rises = 0;
  int   middle_cycles = 0;
  real  close_time;
  logic cp_en_last = 1'b0, hold_last = 1'b1, locked_last = 1'b0;

  always @(posedge ref_clk) begin
    #(0.1 / ref_hz);
    if (cp_en === 1'b1 && cp_en_last !== 1'b1) begin
      closes++;
      close_time = $realtime;
      check(hold === 1'b0 && cal === 1'b0 && div_rst === 1'b0,
            $sformatf("close with hold=%b cal=%b div_rst=%b", hold, cal, div_rst));
      check(middle_cycles >= HOLD_CYCLES,
            $sformatf("sel at the middle tap for %0d cycles before close", middle_cycles));
    end
    if (hold === 1'b1 && hold_last !== 1'b1)
      hold_rises++;
    if (locked === 1'b1 && locked_last !== 1'b1)
      lock_rises++;
    middle_cycles = sel === 2'b01 ? middle_cycles + 1 : 0;
    cp_en_last  = cp_en;
    hold_last   = hold;
    locked_last = locked;
  end

  task automatic clear_counts;
    closes     = 0;
    hold_rises = 0;
    lock_rises = 0;
  endtask

  // SETTLING
  // Each reference cycle is judged by its mean output frequency, the ring phase gained over
  // the cycle against N cycles.
  task automatic settle_time(input int channel, output real settle_s);
    real phase_start, phase_end, error, last_off;
    int  n;
    n           = N_FIRST + channel;
    phase_start = analog.ring_vco.phase_at($realtime);
    last_off    = write_time;
    repeat (SETTLE_CYCLES) begin
      @(posedge ref_clk);
      phase_end = analog.ring_vco.phase_at($realtime);
      error = (phase_end - phase_start) / n - 1.0;
      if (error > SETTLE_BAND || error < -SETTLE_BAND)
        last_off = $realtime;
      phase_start = phase_end;
    end
    settle_s = last_off - write_time;
  endtask

  task automatic wait_lock(output bit seen);
    int count;
    count = 0;
    #(0.1 / ref_hz);
    while (locked !== 1'b1 && count < LOCK_LIMIT) begin
      @(posedge ref_clk);
      count++;
    end
    seen = locked === 1'b1;
  endtask

  task automatic wait_close_or_fail(output bit closed);
    int count;
    count = 0;
    while (cp_en !== 1'b1 && cal_fail !== 1'b1 && count < LOCK_LIMIT) begin
      @(posedge ref_clk);
      count++;
    end
    #(0.2 / ref_hz);
    closed = cp_en === 1'b1;
  endtask

  // RESET
  // The filter is discharged while the logic is in reset, as after power-up.
  task automatic cold_reset(input bit late);
    own_on     = 1'b0;
    first_late = late;
    @(negedge ref_clk);
    rst_n = 1'b0;
    @(negedge ref_clk);
    analog.loop_filter.preset(0.0, 0.0);
    @(negedge ref_clk);
    rst_n = 1'b1;
    @(posedge bias_en);
  endtask

  // PREDICTIONS FROM THE BAND TABLE
  function automatic real middle_count(input int b, input int channel);
    return SEARCH_WINDOW * ring_frequency(b, vset_v[1]) / (2.0 * ref_hz)
         - SEARCH_WINDOW * (N_FIRST + channel) / 2.0;
  endfunction

  // The chosen band is the slowest one still at or above target or the next slower one. It
  // must be the faster of the two unless the slower lies nearer by more than BAND_TIE, wherever
  // the two differ from that split by more than the count slack.
  function automatic bit band_expected(input int chosen, input int channel);
    int  fast;
    real fast_error, slow_error;
    fast = -1;
    for (int b = 0; b < BANDS; b++)
      if (middle_count(b, channel) >= 0.0)
        fast = b;
    if (fast < 0) return chosen == 0;
    if (fast == BANDS - 1) return chosen == BANDS - 1;
    fast_error = middle_count(fast, channel);
    slow_error = -middle_count(fast + 1, channel);
    if (fast_error < slow_error + ctrl_calibration::BAND_TIE - COUNT_SLACK) return chosen == fast;
    if (slow_error < fast_error - ctrl_calibration::BAND_TIE - COUNT_SLACK) return chosen == fast + 1;
    return chosen == fast || chosen == fast + 1;
  endfunction

  function automatic int icp_for(input int channel, input real difference);
    int code;
    code = $rtoi($floor(TRIM_GAIN * (N_FIRST + channel) / difference + 0.5)) - ICP_OFFSET;
    return code < 0 ? 0 : code > 31 ? 31 : code;
  endfunction

  function automatic bit icp_expected(input int code, input int b, input int channel);
    real difference;
    difference = TRIM_WINDOW * (ring_frequency(b, vset_v[2]) - ring_frequency(b, vset_v[0]))
               / (2.0 * ref_hz);
    return code >= icp_for(channel, difference + COUNT_SLACK)
        && code <= icp_for(channel, difference - COUNT_SLACK);
  endfunction

  // BAND TABLE CHANGES
  // Scaling values and tangents together scales every ring curve exactly.
  real saved_hz [0:BANDS-1][0:RING_MAX-1];
  real saved_tangent [0:BANDS-1][0:RING_MAX-1];
  real band0_middle;
  real band0_high;
  real band31_low;

  task automatic save_ring;
    for (int b = 0; b < BANDS; b++)
      for (int k = 0; k < ring_points; k++) begin
        saved_hz[b][k]      = ring_hz[b][k];
        saved_tangent[b][k] = ring_tangent[b][k];
      end
  endtask

  task automatic scale_ring(input real factor);
    for (int b = 0; b < BANDS; b++)
      for (int k = 0; k < ring_points; k++) begin
        ring_hz[b][k]      = saved_hz[b][k] * factor;
        ring_tangent[b][k] = saved_tangent[b][k] * factor;
      end
  endtask

  // Every band becomes a straight line through its own middle-tap frequency.
  task automatic straighten_ring(input real relative_gain);
    real middle;
    scale_ring(1.0);
    for (int b = 0; b < BANDS; b++) begin
      middle = ring_frequency(b, vset_v[1]);
      for (int k = 0; k < ring_points; k++) begin
        ring_hz[b][k]      = middle * (1.0 + relative_gain * (ring_vctrl_v[k] - vset_v[1]));
        ring_tangent[b][k] = middle * relative_gain;
      end
    end
  endtask

  // OWN DIVIDED CLOCK
  // Started on the close edge, its first rising edge comes one period later, as the divider's does.
  real own_period;

  always begin : own_clock
    wait (own_on === 1'b1);
    own_div = 1'b0;
    #(own_period);
    while (own_on === 1'b1) begin
      own_div = 1'b1;
      #(0.5 * own_period);
      own_div = 1'b0;
      #(0.5 * own_period);
    end
  end

  task automatic own_divider_from_close(input real error);
    wait (cp_en === 1'b1);
    own_period = 1.0 / (ref_hz * (1.0 + error));
    own_on = 1'b1;
  endtask

  // CASES
  int  calibration_cycles;
  bit  seen, closed;
  real settle_s;
  logic [7:0] data, status;

  task automatic status_is(input logic [7:0] expected, input string when);
    read_register(ADDR_STATUS, status);
    check(status === expected, $sformatf("%s: status %b, expected %b", when, status, expected));
  endtask

  task automatic lock_checks(input int channel);
    check(cal_fail === 1'b0, "cal_fail set");
    read_register(ADDR_BAND, data);
    check(data === {3'b0, band}, $sformatf("BAND reads %0d, band is %0d", data, band));
    read_register(ADDR_ICP, data);
    check(data === {3'b0, icp}, $sformatf("ICP reads %0d, icp is %0d", data, icp));
    read_register(ADDR_CHANNEL, data);
    check(data === 8'(channel), $sformatf("CHANNEL reads %0d", data));
    check({p, s} === 5'(N_FIRST + channel), $sformatf("p=%0d s=%0d for N=%0d", p, s, N_FIRST + channel));
    check(band_expected(band, channel), $sformatf("band %0d is not the band that the search rule gives", band));
    check(icp_expected(icp, band, channel), $sformatf("icp %0d is off the trim of band %0d", icp, band));
  endtask

  task automatic channel_from_reset(input int channel);
    begin_case($sformatf("channel %0d from reset", channel));
    cold_reset(channel % 2);
    clear_counts();
    write_register(ADDR_CHANNEL, 8'(channel));
    wait_lock(seen);
    check(seen, "no lock");
    check(closes == 1, $sformatf("%0d closes", closes));
    lock_checks(channel);
    status_is(STATUS_LOCKED, "locked");
    end_case(1);
  endtask

  task automatic locked_change(input int from, input int channel);
    begin_case($sformatf("locked change %0d to %0d", from, channel));
    write_register(ADDR_CHANNEL, 8'(from));
    wait_lock(seen);
    check(seen, $sformatf("no lock on channel %0d", from));
    write_register(ADDR_STATUS, STATUS_LOCK_LOST | STATUS_CHANNEL_ERROR);
    clear_counts();
    write_register(ADDR_CHANNEL, 8'(channel));
    #(0.1 / ref_hz);
    check(locked === 1'b0 && cp_en === 1'b0 && hold === 1'b1, "loop still closed after the write edge");
    settle_time(channel, settle_s);
    check(settle_s <= SETTLE_LIMIT, $sformatf("settled %.4e s after the write", settle_s));
    if ($test$plusargs("trace"))
      $display("settled %.4e s after the write", settle_s);
    wait_lock(seen);
    check(seen, "no lock");
    check(closes == 1 && hold_rises == 1,
          $sformatf("%0d calibrations and %0d closes", hold_rises, closes));
    calibration_cycles = $rtoi((close_time - write_time) * ref_hz + 0.5);
    lock_checks(channel);
    status_is(STATUS_LOCKED, "after the change");
    end_case(1);
  endtask

  task automatic write_in_calibration;
    int restart_cycles;
    begin_case("write during calibration");
    clear_counts();
    write_register(ADDR_CHANNEL, 8'd2);
    cycles(100);
    status_is(STATUS_CALIBRATING, "in calibration");
    check(closes == 0 && cp_en === 1'b0, "loop closed before the second write");
    clear_counts();
    write_register(ADDR_CHANNEL, 8'd7);
    wait_lock(seen);
    check(seen, "no lock");
    check(closes == 1, $sformatf("%0d closes after the second write", closes));
    restart_cycles = $rtoi((close_time - write_time) * ref_hz + 0.5);
    check(restart_cycles == calibration_cycles,
          $sformatf("restarted calibration took %0d cycles, an undisturbed one %0d",
                    restart_cycles, calibration_cycles));
    lock_checks(7);
    status_is(STATUS_LOCKED, "after the restart");
    end_case(1);
  endtask

  task automatic channel_out_of_range(input logic [7:0] value);
    begin_case($sformatf("channel write of %0d", value));
    clear_counts();
    write_register(ADDR_CHANNEL, value);
    cycles(100);
    check(hold_rises == 0 && locked === 1'b1, "the running channel was disturbed");
    lock_checks(7);
    status_is(STATUS_LOCKED | STATUS_CHANNEL_ERROR, "after the write");
    write_register(ADDR_STATUS, STATUS_CHANNEL_ERROR);
    status_is(STATUS_LOCKED, "after clearing the error");
    end_case(1);
  endtask

  // The loop must stay open at the middle tap, with the result readable.
  task automatic calibration_fails(input string name, input int channel, input int band_left);
    int open_cycles;
    begin_case(name);
    cold_reset(1'b0);
    write_register(ADDR_CHANNEL, 8'(channel));
    wait_close_or_fail(closed);
    check(!closed && cal_fail === 1'b1, "calibration did not fail");
    open_cycles = 0;
    while (open_cycles < 200 && cp_en === 1'b0 && hold === 1'b1 && sel === 2'b01
           && div_rst === 1'b1 && cal_fail === 1'b1) begin
      @(negedge ref_clk);
      open_cycles++;
    end
    check(open_cycles == 200, $sformatf("loop held open for %0d cycles only", open_cycles));
    if (band_left >= 0)
      check(band == band_left, $sformatf("failed on band %0d, not %0d", band, band_left));
    read_register(ADDR_BAND, data);
    check(data === {3'b0, band}, "BAND unreadable after the failure");
    status_is(STATUS_CAL_FAIL, "after the failure");
    end_case(0);
  endtask

  // A channel write after a failure must calibrate again from the start.
  task automatic recovery(input int channel);
    begin_case("write after a failure");
    clear_counts();
    write_register(ADDR_CHANNEL, 8'(channel));
    wait_lock(seen);
    check(seen, "no lock");
    check(closes == 1, $sformatf("%0d closes", closes));
    lock_checks(channel);
    status_is(STATUS_LOCKED, "locked");
    end_case(1);
  endtask

  task automatic calibration_passes(input string name, input int channel, input int band_used);
    begin_case(name);
    cold_reset(1'b0);
    write_register(ADDR_CHANNEL, 8'(channel));
    wait_close_or_fail(closed);
    check(closed && cal_fail === 1'b0, "calibration failed");
    if (band_used >= 0)
      check(band == band_used, $sformatf("closed on band %0d, not %0d", band, band_used));
    end_case(0);
  endtask

  function automatic real jump_factor(input int b, input real target_hz);
    real needed;
    needed = 1.1 * target_hz / ring_frequency(b, 0.0);
    return needed > 1.3 ? needed : 1.3;
  endfunction

  task automatic frequency_jump(input bit relock);
    int count;
    int band_before;
    begin_case(relock ? "frequency jump, relock" : "frequency jump");
    scale_ring(1.0);
    cold_reset(1'b0);
    write_register(ADDR_CONTROL, relock ? RELOCK_ON : 8'h00);
    write_register(ADDR_CHANNEL, 8'd5);
    wait_lock(seen);
    check(seen, "no lock before the jump");
    band_before = band;
    clear_counts();
    // The jump must put the target out of the locked band's reach even at vctrl = 0, and a
    // wide band can take in 30% there.
    scale_ring(jump_factor(band_before, (N_FIRST + 5) * ref_hz));
    count = 0;
    while (locked === 1'b1 && count < LOST_LIMIT) begin
      @(posedge ref_clk);
      count++;
    end
    check(locked === 1'b0, "lock not lost");
    if (relock) begin
      wait_lock(seen);
      check(seen, "no lock after the relock");
      check(hold_rises == 1 && closes == 1,
            $sformatf("%0d calibrations and %0d closes after the jump", hold_rises, closes));
      check(band > band_before, $sformatf("relocked on band %0d, %0d before", band, band_before));
      status_is(STATUS_LOCKED | STATUS_LOCK_LOST, "after the relock");
    end else begin
      cycles(100);
      check(hold_rises == 0, "calibration restarted with relock disabled");
      status_is(STATUS_LOCK_LOST, "after the jump");
    end
    scale_ring(1.0);
    end_case(0);
  endtask

  // A loop pushed past the top of the window (here a pump stuck on until the lock detector
  // sees it) runs its band fast, loses lock and, with relock enabled, must settle again
  // through the loss-of-lock path within 2 us of the loss.
  task automatic pushed_to_top;
    int count;
    real settle_s;
    begin_case("vctrl pushed to vdd, relock");
    scale_ring(1.0);
    cold_reset(1'b0);
    write_register(ADDR_CONTROL, RELOCK_ON);
    write_register(ADDR_CHANNEL, 8'd5);
    wait_lock(seen);
    check(seen, "no lock before the push");
    clear_counts();
    // A pump stuck on holds both filter nodes at the supply until the loss.
    count = 0;
    while (locked === 1'b1 && count < LOST_LIMIT) begin
      analog.loop_filter.preset(vdd_v, vdd_v);
      @(posedge ref_clk);
      count++;
    end
    check(locked === 1'b0, "lock not lost with vctrl at vdd");
    write_time = $realtime;
    settle_time(5, settle_s);
    check(settle_s <= SETTLE_LIMIT, $sformatf("settled %.4e s after the loss", settle_s));
    check(hold_rises == 1 && closes == 1,
          $sformatf("%0d calibrations and %0d closes after the loss", hold_rises, closes));
    wait_lock(seen);
    check(seen, "no lock after the relock");
    status_is(STATUS_LOCKED | STATUS_LOCK_LOST, "after the relock");
    end_case(0);
  endtask

  task automatic steady_error(input real error);
    int count;
    begin_case($sformatf("steady error %.1f%%", 100.0 * error));
    cold_reset(1'b0);
    write_register(ADDR_CONTROL, 8'h00);
    write_register(ADDR_CHANNEL, 8'd5);
    own_divider_from_close(0.0);
    wait_lock(seen);
    check(seen, "no lock on an exact divided clock");
    write_register(ADDR_STATUS, STATUS_LOCK_LOST);
    clear_counts();
    own_period = 1.0 / (ref_hz * (1.0 + error));
    count = 0;
    while (locked === 1'b1 && count < LOST_LIMIT) begin
      @(posedge ref_clk);
      count++;
    end
    check(locked === 1'b0, $sformatf("lock held %0d cycles", count));
    status_is(STATUS_LOCK_LOST, "after the loss");
    own_on = 1'b0;
    end_case(0);
  endtask

  task automatic small_error(input real error);
    begin_case($sformatf("steady error %.1f%%", 100.0 * error));
    cold_reset(1'b0);
    write_register(ADDR_CHANNEL, 8'd5);
    clear_counts();
    own_divider_from_close(error);
    cycles(QUIET_CYCLES);
    check(lock_rises == 0, "lock set");
    status_is(8'h00, "after the run");
    own_on = 1'b0;
    end_case(0);
  endtask

  // RUN
  initial begin
    wait (loaded);
    save_ring();
    band0_middle = ring_frequency(0, vset_v[1]);
    band0_high   = ring_frequency(0, vset_v[2]);
    band31_low   = ring_frequency(BANDS - 1, vset_v[0]);
    cycles(4);

    for (int channel = 0; channel < CHANNELS; channel++)
      channel_from_reset(channel);

    cold_reset(1'b0);
    write_register(ADDR_CONTROL, RELOCK_ON);
    locked_change(0, 1);
    locked_change(0, 3);
    write_in_calibration();
    channel_out_of_range(8'd11);
    channel_out_of_range(8'd15);

    // The table is scaled from its own ends, since a fixed factor that misses 5.0 GHz on one
    // ring can still reach it on a wider one. Band 0 ends 10% under 5.0 GHz at the high tap.
    scale_ring(0.9 * 5.0e9 / band0_high);
    calibration_fails("slow band table", 10, 0);
    scale_ring(1.0);
    recovery(10);
    // Band 31 ends 10% over 2.5 GHz at the low tap.
    scale_ring(1.1 * 2.5e9 / band31_low);
    calibration_fails("fast band table", 0, 31);
    // Band 0 just under the target at the middle tap still reaches it at the high tap.
    scale_ring(0.97 * 5.0e9 / band0_middle);
    calibration_passes("band 0 under target at the middle tap", 10, 0);
    // A relative gain of 0.25/V gives a trim difference of 1.9 N, above a fixed floor of 30 counts.
    straighten_ring(0.25);
    calibration_fails("weak band on channel 10", 10, -1);
    // A relative gain of 0.45/V gives 3.4 N on channel 0.
    straighten_ring(0.45);
    calibration_passes("gain 0.45/V on channel 0", 0, -1);
    straighten_ring(0.0);
    calibration_fails("dead band", 5, -1);
    scale_ring(1.0);

    frequency_jump(1'b0);
    frequency_jump(1'b1);
    pushed_to_top();

    steady_error(0.02);
    steady_error(-0.02);
    small_error(0.005);
    small_error(-0.005);

    $display("model assertion failures = %0d", assertion_failures);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
