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
  localparam int  STEP_OFFSET    = 2;       // reference periods from ring start to the first reference edge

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
  real        supply     = 0.0;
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
    .supply    (supply),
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
  logic       step_late;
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
    .supply    (supply),
    .late      (step_late),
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
    supply = vdd_v;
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
  // The reference is placed STEP_OFFSET periods after the ring starts, and the divider is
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

    first_ref = $realtime + STEP_OFFSET / ref_hz;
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

  // SUPPLY TERMS
  // Ring frequency, pump currents at the middle tap, middle tap, PFD delays and t_late of one
  // band and vctrl on an even supply sweep, as the model gives them.
  task automatic supply_terms;
    int  band_code, count;
    real low, high, v, s;
    if (!supply_loaded) $fatal(1, "+mode=supply needs a parameter file with the supply keys");
    if (!$value$plusargs("band=%d", band_code)) $fatal(1, "+mode=supply needs +band=B");
    if (!$value$plusargs("vctrl=%f", v)) $fatal(1, "+mode=supply needs +vctrl=V");
    if (!$value$plusargs("from=%f", low)) $fatal(1, "+mode=supply needs +from=V");
    if (!$value$plusargs("to=%f", high)) $fatal(1, "+mode=supply needs +to=V");
    if (!$value$plusargs("points=%d", count)) $fatal(1, "+mode=supply needs +points=N");
    if (band_code < 0 || band_code >= BANDS) $fatal(1, "band %0d is not a band code", band_code);
    if (count < 2 || high < low) $fatal(1, "supply sweep of %0d points from %.4g to %.4g V", count, low, high);
    for (int k = 0; k < count; k++) begin
      s = low + (high - low) * k / (count - 1);
      $display("supply supply_v=%.9g hz=%.9g up_a=%.9g dn_a=%.9g tap_v=%.9g up_delay_s=%.9g reset_s=%.9g t_late_s=%.9g",
               s, ring_frequency_at(band_code, v, s), pump_at(0, pump_nominal_code, v, s),
               pump_at(1, pump_nominal_code, v, s), tap_voltage_at(2'b01, s), pfd_delay_at(0, s),
               pfd_delay_at(2, s), t_late_at(s));
    end
  endtask

  // DROOP CASES
  localparam int  DROOP_CHANNEL   = 10;
  localparam real DROOP_SHARE     = 0.9;     // supply in a droop, share of the corner's
  localparam real STEP_SHARE      = 0.97;    // supply after a load step that stays
  localparam real DROOP_FALL_S    = 5e-9;
  localparam real DROOP_LOW_S     = 100e-9;
  localparam real DROOP_RISE_S    = 20e-9;
  localparam real RAMP_LOW_V      = 0.665;
  localparam real RAMP_HIGH_V     = 0.735;
  localparam real RAMP_TIME_S     = 4e-6;    // each way between the two ends
  localparam real RAMP_LAG_LIMIT  = 40e-12;
  localparam real SUPPLY_STEP_S   = 1e-9;    // longest step of a supply ramp
  localparam int  RAMP_STEPS_MIN  = 100;
  localparam int  ONSETS          = 4;       // droop onsets stepped over one reference period
  localparam int  LOCK_LIMIT      = 1500;    // reference cycles from a write to the lock flag
  localparam int  LOCKED_SETTLE   = 250;     // reference cycles of lock before a disturbance
  localparam int  RECOVERY_CYCLES = 500;     // reference cycles watched after the supply's return
  localparam int  WATCH_CYCLES    = 500;     // reference cycles watched after a pull-in or a ramp
  localparam int  DROOP_LIMIT     = 250;     // reference cycles from a freeze to the loss of lock
  localparam int  LIMIT_SLACK     = 2;
  localparam int  SEARCH_WINDOW   = 16;
  localparam int  COUNT_SLACK     = 2;       // counts of quantisation and hold error in a prediction

  localparam logic [3:0] ADDR_STATUS      = 4'd2;
  localparam logic [3:0] ADDR_DROOP_COUNT = 4'd7;
  localparam logic [7:0] DROOP_ON         = 8'h08;
  localparam logic [7:0] RELOCK_ON        = 8'h01;
  localparam logic [7:0] STATUS_LOCK_LOST = 8'h04;
  localparam logic [7:0] STATUS_DROOP     = 8'h20;

  int    droop_failures;
  string droop_case_name;
  int    calibration_onsets [0:1] = '{30, 90};  // reference cycles from the write into the band search

  task automatic droop_check(input bit ok, input string message);
    if (!ok) begin
      droop_failures++;
      $display("FAIL %s at %.6e s: %s", droop_case_name, $realtime, message);
    end
  endtask

  // Model assertions count as failures in every judged case.
  int assertions_before;

  task automatic begin_droop_case(input string name);
    droop_case_name   = name;
    assertions_before = assertion_failures;
  endtask

  task automatic end_droop_case;
    droop_check(assertion_failures == assertions_before,
                $sformatf("%0d model assertions failed", assertion_failures - assertions_before));
  endtask

  task automatic droop_figure(input string name, input real value);
    $display("droop %s = %.6g", name, value);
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

  // SUPPLY RAMPS
  // The supply moves in even steps, no longer than SUPPLY_STEP_S and at least RAMP_STEPS_MIN
  // to a ramp, and every step couples into the filter through C1s and C2s.
  task automatic ramp_supply(input real target, input real duration);
    real start;
    int  steps;
    start = supply;
    steps = $rtoi($ceil(duration / SUPPLY_STEP_S));
    if (steps < RAMP_STEPS_MIN) steps = RAMP_STEPS_MIN;
    for (int k = 1; k <= steps; k++) begin
      #(duration / steps);
      supply = start + (target - start) * k / steps;
    end
  endtask

  // MONITORS
  // From the start of a watch, each output period is held against the locked period, each
  // reference cycle's mean frequency against N cycles, and each divider edge's offset from
  // the reference edge against the offset before the watch.
  bit  monitoring = 1'b0;
  real watch_start, shortest_period, last_out_rise, freeze_time, last_off, largest_lag, offset_base;
  real vctrl_low, vctrl_high;
  real last_ref_rise, cycle_phase;
  int  edges_since_start, freeze_edges, droop_rises, lock_falls, hold_rises;

  task automatic start_watch(input real base_offset);
    monitoring        = 1'b1;
    watch_start       = $realtime;
    shortest_period   = 1.0;
    last_out_rise     = -1.0;
    freeze_time       = -1.0;
    freeze_edges      = -1;
    last_off          = $realtime;
    largest_lag       = 0.0;
    offset_base       = base_offset;
    vctrl_low         = vctrl;
    vctrl_high        = vctrl;
    edges_since_start = 0;
    droop_rises       = 0;
    lock_falls        = 0;
    hold_rises        = 0;
    cycle_phase       = ring_phase();
  endtask

  always @(posedge clk_out)
    if (monitoring) begin
      if (last_out_rise >= 0.0 && $realtime - last_out_rise < shortest_period)
        shortest_period = $realtime - last_out_rise;
      last_out_rise = $realtime;
    end

  always @(posedge ref_clk) begin
    real phase_now, error;
    last_ref_rise = $realtime;
    if (monitoring) begin
      edges_since_start++;
      phase_now = ring_phase();
      error = (phase_now - cycle_phase) / (N_BASE + DROOP_CHANNEL) - 1.0;
      if (error > SETTLE_BAND || error < -SETTLE_BAND)
        last_off = $realtime;
      cycle_phase = phase_now;
    end
  end

  // The pump stops on the falling edge ahead of the freeze edge, where droop rises.
  always @(negedge dut.cp_en)
    if (monitoring && freeze_time < 0.0)
      freeze_time = $realtime;

  always @(posedge dut.droop)
    if (monitoring && freeze_edges < 0)
      freeze_edges = edges_since_start;

  always @(posedge dut.droop) if (monitoring) droop_rises++;
  always @(negedge locked) if (monitoring) lock_falls++;
  always @(posedge dut.hold) if (monitoring) hold_rises++;

  function automatic real divider_offset(input real t);
    real offset;
    offset = t - last_ref_rise;
    return offset > 0.5 / ref_hz ? offset - 1.0 / ref_hz : offset;
  endfunction

  always @(posedge dut.div_clk)
    if (monitoring && dut.cp_en === 1'b1) begin
      if (vctrl < vctrl_low) vctrl_low = vctrl;
      if (vctrl > vctrl_high) vctrl_high = vctrl;
      if ($abs(divider_offset($realtime) - offset_base) > largest_lag)
        largest_lag = $abs(divider_offset($realtime) - offset_base);
    end

  // Mean offset of the divider's edges over a number of reference cycles.
  task automatic mean_offset(input int count, output real mean);
    mean = 0.0;
    repeat (count) begin
      @(posedge dut.div_clk);
      mean += divider_offset($realtime) / count;
    end
  endtask

  // LOCK
  task automatic lock_on(input int channel, input logic [7:0] control, output bit seen,
                         input bit late = 1'b0);
    int count;
    cold_reset(late);
    write_register(ADDR_CONTROL, control);
    write_register(ADDR_CHANNEL, 8'(channel));
    count = 0;
    while (locked !== 1'b1 && count < LOCK_LIMIT) begin
      @(posedge ref_clk);
      count++;
    end
    seen = locked === 1'b1;
    repeat (LOCKED_SETTLE) @(posedge ref_clk);
  endtask

  task automatic clear_droop_status;
    write_register(ADDR_STATUS, STATUS_LOCK_LOST | STATUS_DROOP);
    write_register(ADDR_DROOP_COUNT, 8'h00);
  endtask

  // A 10% droop that starts a share of a reference period after an edge, with the figures
  // of its freeze, its shortest output period and its recovery. The freeze latency is the
  // time from the onset to cp_en low in reference periods, or the whole watch with no freeze.
  task automatic droop_run(input real onset_share, output real freeze_cycles, output real overclock_pct,
                           output real recovery_s, output int lost, output int events);
    real vdd_start, back_time;
    logic [7:0] count, status;
    vdd_start = supply;
    @(posedge ref_clk);
    #(onset_share / ref_hz);
    start_watch(0.0);
    ramp_supply(DROOP_SHARE * vdd_start, DROOP_FALL_S);
    #(DROOP_LOW_S);
    ramp_supply(vdd_start, DROOP_RISE_S);
    back_time = $realtime;
    last_off = back_time;
    repeat (RECOVERY_CYCLES) @(posedge ref_clk);
    monitoring = 1'b0;

    freeze_cycles = ((freeze_edges < 0 ? $realtime : freeze_time) - watch_start) * ref_hz;
    overclock_pct = 100.0 * (1.0 - shortest_period * (N_BASE + DROOP_CHANNEL) * ref_hz);
    if (overclock_pct < 0.0) overclock_pct = 0.0;
    recovery_s = last_off - back_time;
    lost = lock_falls;
    read_register(ADDR_DROOP_COUNT, count);
    events = count;
    read_register(ADDR_STATUS, status);
    if (status & STATUS_LOCK_LOST) lost++;
  endtask

  task automatic droop_tracking_cases;
    bit  seen;
    int  lost, events;
    real freeze_cycles, worst_freeze;
    real overclock_pct, recovery_s, worst_overclock, worst_recovery;

    begin_droop_case("droop with droop_en set");
    lock_on(DROOP_CHANNEL, DROOP_ON, seen);
    droop_check(seen, "no lock before the droop");
    end_droop_case();
    worst_freeze = 0.0;
    worst_overclock = 0.0;
    worst_recovery = 0.0;
    for (int k = 0; k < ONSETS; k++) begin
      begin_droop_case($sformatf("droop with droop_en set, onset %0d/%0d of a period", k, ONSETS));
      clear_droop_status();
      droop_run(real'(k) / ONSETS, freeze_cycles, overclock_pct, recovery_s, lost, events);
      droop_check(freeze_edges >= 0, "no freeze");
      droop_check(lost == 0, "lock lost");
      droop_check(events == 1, $sformatf("%0d droop events", events));
      droop_check(recovery_s < RECOVERY_CYCLES / ref_hz - 2.0 / ref_hz, "still off at the end of the watch");
      end_droop_case();
      droop_figure($sformatf("droop_freeze_cycles_%0d", k), freeze_cycles);
      droop_figure($sformatf("droop_overclock_%0d_pct", k), overclock_pct);
      droop_figure($sformatf("droop_recovery_%0d_us", k), recovery_s * 1e6);
      if (freeze_cycles > worst_freeze) worst_freeze = freeze_cycles;
      if (overclock_pct > worst_overclock) worst_overclock = overclock_pct;
      if (recovery_s > worst_recovery) worst_recovery = recovery_s;
    end
    droop_figure("droop_freeze_cycles", worst_freeze);
    droop_figure("droop_overclock_pct", worst_overclock);
    droop_figure("droop_recovery_us", worst_recovery * 1e6);

    // The loop as it runs without droop tracking, recorded and not judged.
    droop_case_name = "droop with droop_en clear";
    write_register(ADDR_CONTROL, 8'h00);
    clear_droop_status();
    droop_run(0.0, freeze_cycles, overclock_pct, recovery_s, lost, events);
    droop_figure("droop_off_overclock_pct", overclock_pct);
    droop_figure("droop_off_recovery_us", recovery_s * 1e6);
    droop_figure("droop_off_lock_lost", lost > 0);
  endtask

  // Locked on channel 0, then a write of channel 10: its pull-in must not freeze the loop.
  task automatic channel_change_case;
    bit  seen;
    int  count;
    logic [7:0] events;
    begin_droop_case("channel change with droop_en set");
    lock_on(0, DROOP_ON, seen);
    droop_check(seen, "no lock on channel 0");
    clear_droop_status();
    start_watch(0.0);
    write_register(ADDR_CHANNEL, 8'(DROOP_CHANNEL));
    count = 0;
    #(0.1 / ref_hz);
    while (locked !== 1'b1 && count < LOCK_LIMIT) begin
      @(posedge ref_clk);
      count++;
    end
    droop_check(locked === 1'b1, "no lock on channel 10");
    repeat (WATCH_CYCLES) @(posedge ref_clk);
    monitoring = 1'b0;
    read_register(ADDR_DROOP_COUNT, events);
    droop_check(droop_rises == 0 && events == 0,
                $sformatf("%0d freezes and %0d droop events in the pull-in", droop_rises, events));
    end_droop_case();
  endtask

  // The supply falls 3% and stays: Count ends as a loss of lock 1 us after the freeze, and
  // relock_en calibrates once more at the new supply.
  task automatic supply_step_case;
    bit  seen;
    int  count, lost_edges;
    real vdd_start;
    begin_droop_case("supply step 3% low");
    lock_on(DROOP_CHANNEL, DROOP_ON | RELOCK_ON, seen);
    droop_check(seen, "no lock before the step");
    clear_droop_status();
    vdd_start = supply;
    @(posedge ref_clk);
    start_watch(0.0);
    ramp_supply(STEP_SHARE * vdd_start, DROOP_FALL_S);
    count = 0;
    while (lock_falls == 0 && count < DROOP_LIMIT + 100) begin
      @(posedge ref_clk);
      count++;
    end
    lost_edges = edges_since_start - freeze_edges;
    droop_check(freeze_edges >= 0, "no freeze");
    droop_check(lock_falls == 1, "lock not lost");
    droop_check(lost_edges >= DROOP_LIMIT - LIMIT_SLACK && lost_edges <= DROOP_LIMIT + LIMIT_SLACK,
                $sformatf("lock lost %0d edges after the freeze", lost_edges));
    count = 0;
    #(0.1 / ref_hz);
    while (locked !== 1'b1 && count < LOCK_LIMIT) begin
      @(posedge ref_clk);
      count++;
    end
    droop_check(locked === 1'b1, "no lock after the recalibration");
    repeat (WATCH_CYCLES) @(posedge ref_clk);
    monitoring = 1'b0;
    droop_check(hold_rises == 1 && lock_falls == 1,
                $sformatf("%0d calibrations and %0d losses of lock", hold_rises, lock_falls));
    droop_figure("droop_step_lost_edges", lost_edges);
    end_droop_case();
  endtask

  // PREDICTIONS FROM THE BAND TABLE
  function automatic real middle_count(input int b, input int channel);
    return SEARCH_WINDOW * ring_frequency(b, vset_v[1]) / (2.0 * ref_hz)
         - SEARCH_WINDOW * (N_BASE + channel) / 2.0;
  endfunction

  // The slowest band still at or above target or the next slower one, and the faster of the
  // two unless the slower lies nearer by more than BAND_TIE, wherever the two differ from that
  // split by more than the count slack.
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

  // A droop in the band search after a write of channel 10: the calibration completes or
  // restarts, and closes on the band that an undisturbed search would choose.
  task automatic calibration_droop_case(input int onset);
    bit  seen;
    int  count;
    real vdd_start;
    begin_droop_case($sformatf("droop %0d cycles into the calibration", onset));
    lock_on(0, DROOP_ON, seen);
    droop_check(seen, "no lock on channel 0");
    vdd_start = supply;
    start_watch(0.0);
    write_register(ADDR_CHANNEL, 8'(DROOP_CHANNEL));
    repeat (onset) @(posedge ref_clk);
    ramp_supply(DROOP_SHARE * vdd_start, DROOP_FALL_S);
    #(DROOP_LOW_S);
    ramp_supply(vdd_start, DROOP_RISE_S);
    count = 0;
    while (locked !== 1'b1 && count < LOCK_LIMIT) begin
      @(posedge ref_clk);
      count++;
    end
    monitoring = 1'b0;
    droop_check(locked === 1'b1 && cal_fail === 1'b0, "no lock after the droop");
    droop_check(band_expected(band, DROOP_CHANNEL), $sformatf("closed on band %0d", band));
    droop_figure($sformatf("droop_calibration_%0d_band", onset), band);
    end_droop_case();
  endtask

  // VOLTAGE SCALING
  // Locked at the corner's supply, the supply ramps to each end of the range at the rate of
  // 70 mV in 4 us and comes back. The r/Ka prediction takes the ring's frequency slope over
  // the range at the lock point, the filter's supply share and the pump current there. The
  // case runs from both ends of the divider's first-edge spread, as the sweep does, because
  // the two cold calibrations of a channel may choose neighbouring bands.
  task automatic ramp_case(input bit late, output int freezes, output real lag, output real predicted,
                           output real fastest);
    bit  seen;
    real vdd_start, rate, base, share, kvco, slope, icp_a, capacitance, lag_per_rate;
    real ends [0:2];
    begin_droop_case(late ? "voltage-scaling ramp, first edge late" : "voltage-scaling ramp, first edge early");
    lock_on(DROOP_CHANNEL, DROOP_ON, seen, late);
    droop_check(seen, "no lock before the ramp");
    clear_droop_status();
    vdd_start = supply;
    rate = (RAMP_HIGH_V - RAMP_LOW_V) / RAMP_TIME_S;

    capacitance  = filter_c1_f + filter_c2_f;
    share        = (filter_share[0] * filter_c1_f + filter_share[1] * filter_c2_f) / capacitance;
    kvco         = ring_gain(band, vctrl);
    slope        = (ring_frequency_at(band, vctrl, RAMP_HIGH_V) - ring_frequency_at(band, vctrl, RAMP_LOW_V))
                 / (RAMP_HIGH_V - RAMP_LOW_V);
    icp_a        = 0.5 * (pump_up(icp, vctrl) + pump_dn(icp, vctrl));
    lag_per_rate = capacitance * $abs(slope / kvco + share) / (icp_a * ref_hz);

    mean_offset(32, base);
    start_watch(base);
    ends = '{RAMP_LOW_V, RAMP_HIGH_V, vdd_start};
    if (vdd_start >= RAMP_HIGH_V) ends = '{RAMP_LOW_V, RAMP_HIGH_V, RAMP_HIGH_V};
    if (vdd_start <= RAMP_LOW_V) ends = '{RAMP_HIGH_V, RAMP_LOW_V, RAMP_LOW_V};
    foreach (ends[k])
      if ($abs(ends[k] - supply) > 1e-6)
        ramp_supply(ends[k], $abs(ends[k] - supply) / rate);
    repeat (WATCH_CYCLES) @(posedge ref_clk);
    monitoring = 1'b0;
    freezes   = droop_rises + lock_falls;
    lag       = largest_lag;
    predicted = lag_per_rate * rate;
    fastest   = RAMP_LAG_LIMIT / lag_per_rate;
    droop_figure($sformatf("ramp_freezes_%0d", late), freezes);
    droop_figure($sformatf("ramp_lag_%0d_ps", late), lag * 1e12);
    droop_figure($sformatf("ramp_lag_predicted_%0d_ps", late), predicted * 1e12);
    droop_figure($sformatf("ramp_fastest_%0d_mv_per_us", late), fastest * 1e-3);
    droop_figure($sformatf("ramp_ka_%0d_per_s2", late), icp_a * kvco / ((N_BASE + DROOP_CHANNEL) * capacitance));
    droop_figure($sformatf("ramp_band_%0d", late), band);
    droop_figure($sformatf("ramp_vctrl_low_%0d_v", late), vctrl_low);
    droop_figure($sformatf("ramp_vctrl_high_%0d_v", late), vctrl_high);
    end_droop_case();
  endtask

  task automatic ramp_cases;
    int  freezes, total;
    real lag, predicted, fastest, worst_lag, worst_predicted, slowest;
    total = 0;
    worst_lag = 0.0;
    worst_predicted = 0.0;
    slowest = 1e30;
    for (int late = 0; late < 2; late++) begin
      ramp_case(late[0], freezes, lag, predicted, fastest);
      total += freezes;
      if (lag > worst_lag) worst_lag = lag;
      if (predicted > worst_predicted) worst_predicted = predicted;
      if (fastest < slowest) slowest = fastest;
    end
    droop_figure("ramp_freezes", total);
    droop_figure("ramp_lag_ps", worst_lag * 1e12);
    droop_figure("ramp_lag_predicted_ps", worst_predicted * 1e12);
    droop_figure("ramp_fastest_mv_per_us", slowest * 1e-3);
  endtask

  task automatic droop_cases;
    if (!supply_loaded)
      $fatal(1, "+mode=droop needs a parameter file with the supply keys");
    droop_failures = 0;
    droop_tracking_cases();
    ramp_cases();
    channel_change_case();
    supply_step_case();
    foreach (calibration_onsets[k])
      calibration_droop_case(calibration_onsets[k]);
    $display("droop_case_failures = %0d", droop_failures);
  endtask

  // MODES
  string mode;

  initial begin
    cases = 0;
    tracing = $test$plusargs("trace");
    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "+mode=sweep, calibrate, step, curve, supply or droop is required");
    wait (loaded);
    supply = vdd_v;
    case_cycles = $rtoi(CASE_TIME * ref_hz + 0.5) + CASE_EXTRA;

    // The modes that run parts of the loop alone hold the whole loop in reset, so that its
    // search selects no band that their parameter file may leave out.
    if (mode == "step" || mode == "curve" || mode == "supply")
      rst_n = 1'b0;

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
    end else if (mode == "supply") begin
      supply_terms();
      $display("assertion_failures = %0d", assertion_failures);
    end else if (mode == "droop") begin
      droop_cases();
      $display("assertion_failures = %0d", assertion_failures);
    end else
      $fatal(1, "unknown mode %s", mode);
    $finish(0);
  end

endmodule
