// Sweep, calibration and phase-step runs of the PLL model.
`timescale 1s / 1fs

module pll_model_tb
  import analog_params::*;
;

  localparam real SETTLE_BAND  = 100e-6;  // largest relative error of a settled reference cycle
  localparam real SETTLE_LIMIT = 2e-6;    // s from the channel write
  localparam real CASE_TIME    = 2.5e-6;  // s from the write, then CASE_EXTRA cycles more
  localparam int  CASE_EXTRA   = 32;
  localparam int  CHANNELS     = 11;
  localparam int  N_BASE       = 10;      // N of channel 0
  localparam int  START_LIMIT  = 16;      // reference cycles from reset to bias_en
  localparam int  STEP_LEAD    = 2;       // reference periods from ring start to the first reference edge

  localparam logic [3:0] ADDR_CHANNEL    = 4'd0;
  localparam logic [3:0] ADDR_CONTROL    = 4'd1;
  localparam logic [3:0] ADDR_BAND_FORCE = 4'd5;
  localparam logic [7:0] BAND_FORCE_ON   = 8'h02;

  // WHOLE LOOP
  logic       rst_n      = 1'b1;
  logic       reg_sel    = 1'b0;
  logic       reg_write  = 1'b0;
  logic [3:0] reg_addr   = '0;
  logic [7:0] reg_wdata  = '0;
  logic       first_late = 1'b0;
  logic [7:0] reg_rdata;
  logic       ref_clk, clk_out, locked, cal_fail;
  logic [4:0] band, icp;
  real        vctrl;

  pll_model dut (
    .rst_n     (rst_n),
    .reg_sel   (reg_sel),
    .reg_write (reg_write),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .first_late(first_late),
    .ref_clk   (ref_clk),
    .clk_out   (clk_out),
    .locked    (locked),
    .cal_fail  (cal_fail),
    .band      (band),
    .icp       (icp),
    .vctrl     (vctrl)
  );

  // ANALOG PART ALONE
  logic       step_ref     = 1'b0;
  logic       step_div_rst = 1'b1;
  logic       step_enable  = 1'b0;
  logic [4:0] step_band    = '0;
  logic [4:0] step_icp     = '0;
  logic [3:0] step_p       = '0;
  logic       step_s       = 1'b0;
  logic       step_clk_out, step_div_clk;
  logic [9:0] step_cnt;
  real        step_vctrl, step_phase;

  pll_analog step (
    .ref_clk   (step_ref),
    .clk_out   (step_clk_out),
    .div_clk   (step_div_clk),
    .band      (step_band),
    .icp       (step_icp),
    .p         (step_p),
    .s         (step_s),
    .hold      (1'b0),
    .sel       (2'b01),
    .cal       (1'b0),
    .div_rst   (step_div_rst),
    .cp_en     (step_enable),
    .cnt_en    (1'b0),
    .cnt_clr   (1'b1),
    .bias_en   (step_enable),
    .ring_en   (step_enable),
    .cnt       (step_cnt),
    .first_late(1'b0),
    .vctrl     (step_vctrl),
    .phase     (step_phase)
  );

  // REGISTER WRITES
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

  // COLD START
  // The filter is discharged a cycle into the reset, once the loop is open, and the write
  // that follows lands in the first cycle in which the logic is out of reset.
  task automatic cold_reset(input bit late);
    first_late = late;
    @(negedge ref_clk);
    rst_n = 1'b0;
    @(negedge ref_clk);
    dut.analog.loop_filter.preset(0.0, 0.0);
    @(negedge ref_clk);
    rst_n = 1'b1;
    fork : start
      begin
        @(posedge dut.bias_en);
        disable start;
      end
      begin
        repeat (START_LIMIT) @(posedge ref_clk);
        $fatal(1, "pll_ctrl raised no bias_en within %0d cycles of reset", START_LIMIT);
      end
    join
  endtask

  // LOCK FLAG
  real lock_rise;
  bit  lock_low, watching;

  initial watching = 1'b0;

  always @(locked)
    if (watching) begin
      if (locked !== 1'b1)
        lock_low = 1'b1;
      else if (lock_low && lock_rise < 0.0)
        lock_rise = $realtime;
    end

  // SETTLING
  // Every reference cycle from the write is judged by its mean output frequency, the ring
  // phase gained over the cycle against N cycles.
  int case_cycles;
  bit tracing;      // +trace prints every cycle's time, error and vctrl

  function automatic real ring_phase();
    return dut.analog.ring_vco.phase_at($realtime);
  endfunction

  task automatic follow_write(input int channel, output real settle_s, output real locked_s);
    real phase_start, phase_end, error, last_off;
    int  n;

    n           = N_BASE + channel;
    phase_start = ring_phase();
    last_off    = write_time;
    lock_rise   = -1.0;
    lock_low    = locked !== 1'b1;
    watching    = 1'b1;

    repeat (case_cycles) begin
      @(posedge ref_clk);
      phase_end = ring_phase();
      error = (phase_end - phase_start) / n - 1.0;
      if (error > SETTLE_BAND || error < -SETTLE_BAND)
        last_off = $realtime;
      phase_start = phase_end;
      if (tracing)
        $display("trace %.6e %.6e %.6f", $realtime - write_time, error, vctrl);
    end

    watching = 1'b0;
    settle_s = last_off - write_time;
    locked_s = lock_rise < 0.0 ? -1.0 : lock_rise - write_time;
    if (cal_fail !== 1'b1 && settle_s > SETTLE_LIMIT)
      fail($sformatf("channel %0d settled %.4e s after its write, over %.1e s",
                     channel, settle_s, SETTLE_LIMIT));
  endtask

  // CASE LINES
  int cases;

  task automatic report_case(input string kind, input int channel, input real settle_s,
                             input real locked_s);
    real icp_a;
    icp_a = 0.5 * (pump_up(icp, vctrl) + pump_dn(icp, vctrl));
    $display("case kind=%s channel=%0d band=%0d icp=%0d cal_fail=%0d vlock_v=%.6g kvco_hz_per_v=%.6g icp_a=%.6g settle_s=%.6g locked_s=%.6g",
             kind, channel, band, icp, cal_fail, vctrl, ring_gain(band, vctrl), icp_a,
             settle_s, locked_s);
    cases++;
  endtask

  task automatic cold_case(input int channel, input bit late, output real settle_s);
    real locked_s;
    cold_reset(late);
    write_register(ADDR_CHANNEL, 8'(channel));
    follow_write(channel, settle_s, locked_s);
    report_case("cold", channel, settle_s, locked_s);
  endtask

  task automatic change_case(input int channel, input int from, input bit late);
    real settle_s, locked_s;
    cold_reset(late);
    write_register(ADDR_CHANNEL, 8'(from));
    follow_write(from, settle_s, locked_s);
    write_register(ADDR_CHANNEL, 8'(channel));
    follow_write(channel, settle_s, locked_s);
    report_case(from == 0 ? "from0" : "from10", channel, settle_s, locked_s);
  endtask

  // The forced band is the chosen band's neighbour on the far side of the target at the middle
  // tap. Where the far side has no band, the other neighbour is taken.
  task automatic neighbour_case(input int channel, input int chosen, input bit late);
    real settle_s, locked_s, target;
    int  forced;
    target = (N_BASE + channel) * ref_hz;
    forced = ring_frequency(chosen, vset_v[1]) >= target ? chosen + 1 : chosen - 1;
    if (forced < 0) forced = 1;
    if (forced >= BANDS) forced = BANDS - 2;

    cold_reset(late);
    write_register(ADDR_CONTROL, BAND_FORCE_ON);
    write_register(ADDR_BAND_FORCE, 8'(forced));
    write_register(ADDR_CHANNEL, 8'(channel));
    follow_write(channel, settle_s, locked_s);
    report_case("neighbour", channel, settle_s, locked_s);
  endtask

  // SWEEP
  // The neighbour case runs at the end of the first-edge spread whose cold case settled later.
  task automatic sweep;
    real settle_early, settle_late;
    int  chosen;
    for (int channel = 0; channel < CHANNELS; channel++) begin
      cold_case(channel, 1'b0, settle_early);
      chosen = band;
      cold_case(channel, 1'b1, settle_late);
      for (int late = 0; late < 2; late++) begin
        change_case(channel, 0, late[0]);
        change_case(channel, CHANNELS - 1, late[0]);
      end
      neighbour_case(channel, chosen, settle_late > settle_early);
    end
  endtask

  task automatic calibrate;
    int  channel;
    real settle_s;
    if (!$value$plusargs("channel=%d", channel))
      $fatal(1, "+mode=calibrate needs +channel=C");
    if (channel < 0 || channel >= CHANNELS)
      $fatal(1, "channel %0d is outside 0 to %0d", channel, CHANNELS - 1);
    cold_case(channel, $test$plusargs("first_late"), settle_s);
  endtask

  // PHASE STEP
  // The reference is placed STEP_LEAD periods after the ring starts, and the divider is
  // released so that its first edge comes phase0_s after the first reference edge.
  real step_ref_times[$];
  real step_div_times[$];

  always @(posedge step_ref) step_ref_times.push_back($realtime);
  always @(posedge step_div_clk) step_div_times.push_back($realtime);

  task automatic phase_step;
    int    band_code, icp_code, n, fd, nearest;
    real   fout0, phase0, stop, vstart, first_ref, release_time, half;
    string out;

    if (!$value$plusargs("band=%d", band_code)) $fatal(1, "+mode=step needs +band=B");
    if (!$value$plusargs("icp=%d", icp_code)) $fatal(1, "+mode=step needs +icp=K");
    if (!$value$plusargs("fout0_hz=%f", fout0)) $fatal(1, "+mode=step needs +fout0_hz=F");
    if (!$value$plusargs("phase0_s=%f", phase0)) $fatal(1, "+mode=step needs +phase0_s=T");
    if (!$value$plusargs("stop_s=%f", stop)) $fatal(1, "+mode=step needs +stop_s=S");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "+mode=step needs +out=FILE");
    if (band_code < 0 || band_code >= BANDS) $fatal(1, "band %0d is not a band code", band_code);
    if (icp_code < 0 || icp_code > CODE_MAX) $fatal(1, "icp %0d is not a pump code", icp_code);

    n = $rtoi(fout0 / ref_hz + 0.5);
    vstart = ring_vctrl_for(band_code, fout0);
    step.loop_filter.preset(vstart, vstart);
    step_band   = band_code;
    step_icp    = icp_code;
    step_p      = n / 2;
    step_s      = n % 2;
    step_enable = 1'b1;
    wait (step.ring_vco.frequency > 0.0);

    first_ref = $realtime + STEP_LEAD / ref_hz;
    release_time = first_ref + phase0 - buffer_delay_s
                 - divider_first_cycles[0] * n / FIRST_EDGE_RATIO / step.ring_vco.frequency;
    if (release_time < $realtime)
      $fatal(1, "phase0_s %.4e s puts the divider release before the ring starts", phase0);

    fork
      begin
        #(release_time - $realtime);
        step_div_rst = 1'b0;
      end
      begin
        half = 0.5 / ref_hz;
        #(first_ref - $realtime);
        while ($realtime < first_ref + stop) begin
          step_ref = 1'b1;
          #(half);
          step_ref = 1'b0;
          #(half);
        end
      end
    join

    if (step_div_times.size() == 0)
      $fatal(1, "the divider gave no edge in %.4e s", stop);
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "cannot write %s", out);
    nearest = 0;
    foreach (step_ref_times[k]) begin
      while (nearest + 1 < step_div_times.size()
             && step_div_times[nearest + 1] - step_ref_times[k]
                < step_ref_times[k] - step_div_times[nearest])
        nearest++;
      $fdisplay(fd, "%.9e %.9e", step_ref_times[k] - first_ref,
                step_div_times[nearest] - step_ref_times[k]);
    end
    $fclose(fd);
  endtask

  // RING CURVE
  // Frequency and local gain of one band on an even vctrl sweep, as the model's curve gives them.
  task automatic ring_curve;
    int  band_code, count;
    real low, high, v;
    if (!$value$plusargs("band=%d", band_code)) $fatal(1, "+mode=curve needs +band=B");
    if (!$value$plusargs("from=%f", low)) $fatal(1, "+mode=curve needs +from=V");
    if (!$value$plusargs("to=%f", high)) $fatal(1, "+mode=curve needs +to=V");
    if (!$value$plusargs("points=%d", count)) $fatal(1, "+mode=curve needs +points=N");
    if (band_code < 0 || band_code >= BANDS) $fatal(1, "band %0d is not a band code", band_code);
    if (count < 2 || high <= low) $fatal(1, "curve of %0d points from %.4g to %.4g V", count, low, high);
    for (int k = 0; k < count; k++) begin
      v = low + (high - low) * k / (count - 1);
      $display("curve vctrl_v=%.9g hz=%.9g hz_per_v=%.9g", v, ring_frequency(band_code, v),
               ring_gain(band_code, v));
    end
  endtask

  // MODES
  string mode;

  initial begin
    cases = 0;
    tracing = $test$plusargs("trace");
    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "+mode=sweep, calibrate, step or curve is required");
    wait (loaded);
    case_cycles = $rtoi(CASE_TIME * ref_hz + 0.5) + CASE_EXTRA;

    if (mode == "sweep") begin
      sweep();
      $display("assertion_failures = %0d", assertion_failures);
      $display("cases = %0d", cases);
    end else if (mode == "calibrate") begin
      calibrate();
      $display("assertion_failures = %0d", assertion_failures);
      $display("cases = %0d", cases);
    end else if (mode == "step") begin
      phase_step();
      $display("assertion_failures = %0d", assertion_failures);
    end else if (mode == "curve") begin
      ring_curve();
      $display("assertion_failures = %0d", assertion_failures);
    end else
      $fatal(1, "unknown mode %s", mode);
    $finish(0);
  end

endmodule
