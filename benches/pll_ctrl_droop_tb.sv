`timescale 1ns/1ps

module pll_ctrl_droop_tb;

  // LOGIC SETTINGS
  localparam int  WINDOW       = 8;
  localparam int  LIMIT        = 250;
  localparam int  QUIET        = 32;
  localparam int  N_FIRST      = 10;
  localparam int  TRIM_WINDOW  = ctrl_calibration::TRIM_WINDOW;
  localparam int  COUNT_MAX    = 255;

  // BENCH TIMING
  localparam real PERIOD       = 4.0;    // ns, 250 MHz reference
  localparam real SAMPLE       = 0.1;    // ns after an edge, where the outputs are read
  localparam real T_LATE       = 0.25;   // ns after an edge, where late changes
  localparam real DIVIDER_LAG  = 0.1;    // ns from a reference edge to the divider's edge
  localparam int  LOCK_LIMIT   = 1500;   // reference cycles from a write or a close to lock
  localparam int  CLOSE_LIMIT  = 600;    // reference cycles from a freeze to the close
  localparam int  QUIET_CYCLES = 300;    // reference cycles watched after a close
  localparam int  PULL_IN      = 200;    // reference cycles of late after the close of a change
  localparam int  CHAIN_GAP    = 3;      // reference cycles from a close to the next freeze
  localparam real RUN_LIMIT_NS = 500e3;

  localparam logic [3:0] ADDR_CHANNEL     = 4'd0;
  localparam logic [3:0] ADDR_CONTROL     = 4'd1;
  localparam logic [3:0] ADDR_STATUS      = 4'd2;
  localparam logic [3:0] ADDR_BAND_FORCE  = 4'd5;
  localparam logic [3:0] ADDR_DROOP_COUNT = 4'd7;

  localparam logic [7:0] RELOCK_ON        = 8'h01;
  localparam logic [7:0] BAND_FORCE_ON    = 8'h02;
  localparam logic [7:0] DROOP_ON         = 8'h08;
  localparam logic [7:0] STATUS_LOCKED    = 8'h01;
  localparam logic [7:0] STATUS_LOCK_LOST = 8'h04;
  localparam logic [7:0] STATUS_DROOP     = 8'h20;
  localparam logic [1:0] SEL_LOW          = 2'b00;

  // DESIGN
  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       reg_sel = 1'b0;
  logic       reg_write = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       div_clk = 1'b0;
  logic [9:0] cnt = '0;
  logic       late = 1'b0;
  logic [7:0] reg_rdata;
  logic [4:0] band, icp;
  logic [3:0] p;
  logic       s, hold;
  logic [1:0] sel;
  logic       cal, div_rst, cp_en, cnt_en, cnt_clr, bias_en, ring_en, locked, cal_fail, droop;

  pll_ctrl dut (.*);

  always #(PERIOD / 2) clk_ref = !clk_ref;

  initial begin
    #(RUN_LIMIT_NS);
    $display("FAIL bench: ran past %.0f ns", RUN_LIMIT_NS);
    $fatal(1, "time limit");
  end

  // DIVIDER STAND-IN
  // Held low by div_rst, it restarts in phase with the reference: its first rising edge comes
  // one period after the release, just behind a reference edge, as a locked divider's does.
  always begin : divider
    wait (div_rst === 1'b0);
    #(PERIOD + DIVIDER_LAG);
    forever begin
      div_clk = 1'b1;
      #(PERIOD / 2);
      div_clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  always @(posedge div_rst) begin
    disable divider;
    div_clk = 1'b0;
  end

  // COUNTER STAND-IN
  // A window's count appears once cnt_en has fallen. With hold high it is the programmed tap
  // count of the gain trim, otherwise the next programmed droop count, the last one repeating.
  int trim_low, trim_high;
  int droop_counts[$];
  int droop_last = 0;
  int window_cycles = 0;
  int droop_windows = 0;
  int short_windows = 0;

  always @(negedge clk_ref)
    if (cnt_en === 1'b1)
      window_cycles++;

  always @(posedge cnt_en) window_cycles = 0;

  always @(negedge cnt_en) begin
    int value;
    #(PERIOD / 4);
    if (hold === 1'b1)
      value = sel == SEL_LOW ? trim_low : trim_high;
    else begin
      if (droop_counts.size() > 0)
        droop_last = droop_counts.pop_front();
      value = droop_last;
      droop_windows++;
      if (window_cycles != WINDOW)
        short_windows++;
    end
    if (cnt_clr !== 1'b1)
      cnt = 10'(value);
  end

  always @(posedge cnt_clr) cnt = '0;

  // The tap counts lie 3N either side of the trim target, a band that tunes well.
  task automatic program_trim(input int channel);
    trim_low  = (TRIM_WINDOW / 2 - 3) * (N_FIRST + channel);
    trim_high = (TRIM_WINDOW / 2 + 3) * (N_FIRST + channel);
  endtask

  task automatic clear_windows;
    droop_windows = 0;
    short_windows = 0;
  endtask

  function automatic int target(input int channel);
    return WINDOW / 2 * (N_FIRST + channel);
  endfunction

  // EDGE MONITOR
  // Outputs are read just after each reference edge, ahead of the cases' own sample point.
  // Each change is counted and its edge index kept, so the cases can check the order and
  // spacing of the steps.
  int  edge_index = 0;
  real edge_time = 0.0;
  int  droop_fall, cp_rise, lock_fall, hold_rise, div_fall;
  int  droop_rises, cp_falls, cp_rises, cal_falls, div_falls, hold_rises, lock_falls;
  int  div_fall_off_edge;
  logic droop_before = 1'b0, cp_before = 1'b0, cal_before = 1'b1, div_before = 1'b1;
  logic hold_before = 1'b1, locked_before = 1'b0;

  always @(posedge clk_ref) begin
    edge_index++;
    edge_time = $realtime;
  end

  always @(negedge div_rst)
    if ($realtime != edge_time)
      div_fall_off_edge++;

  always @(posedge clk_ref) begin
    #(SAMPLE / 2);
    if (droop === 1'b1 && droop_before !== 1'b1) droop_rises++;
    if (droop === 1'b0 && droop_before === 1'b1) droop_fall = edge_index;
    if (cp_en === 1'b0 && cp_before === 1'b1) cp_falls++;
    if (cp_en === 1'b1 && cp_before !== 1'b1) begin cp_rises++; cp_rise = edge_index; end
    if (cal === 1'b0 && cal_before === 1'b1) cal_falls++;
    if (div_rst === 1'b0 && div_before === 1'b1) begin div_falls++; div_fall = edge_index; end
    if (hold === 1'b1 && hold_before !== 1'b1) begin hold_rises++; hold_rise = edge_index; end
    if (locked === 1'b0 && locked_before === 1'b1) begin lock_falls++; lock_fall = edge_index; end
    droop_before  = droop;
    cp_before     = cp_en;
    cal_before    = cal;
    div_before    = div_rst;
    hold_before   = hold;
    locked_before = locked;
  end

  task automatic clear_events;
    droop_rises       = 0;
    cp_falls          = 0;
    cp_rises          = 0;
    cal_falls         = 0;
    div_falls         = 0;
    hold_rises        = 0;
    lock_falls        = 0;
    div_fall_off_edge = 0;
  endtask

  // CHECKS
  int    cases = 0;
  int    case_failures;
  string case_name;
  string missed[$];

  task automatic begin_case(input string name);
    case_name     = name;
    case_failures = 0;
    cases++;
  endtask

  task automatic check(input bit ok, input string message);
    if (!ok) begin
      case_failures++;
      $display("FAIL %s at %0.1f ns: %s", case_name, $realtime, message);
    end
  endtask

  task automatic end_case;
    if (case_failures == 0)
      $display("pass  %s", case_name);
    else begin
      $display("miss  %s (%0d checks failed)", case_name, case_failures);
      missed.push_back(case_name);
    end
  endtask

  // REGISTER ACCESS
  task automatic write_register(input logic [3:0] addr, input logic [7:0] data);
    @(negedge clk_ref);
    reg_sel   = 1'b1;
    reg_write = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(posedge clk_ref);
    reg_sel   <= 1'b0;
    reg_write <= 1'b0;
  endtask

  task automatic read_register(input logic [3:0] addr, output logic [7:0] data);
    @(negedge clk_ref);
    reg_sel   = 1'b1;
    reg_write = 1'b0;
    reg_addr  = addr;
    @(posedge clk_ref);
    reg_sel <= 1'b0;
    @(negedge clk_ref);
    data = reg_rdata;
  endtask

  task automatic register_is(input logic [3:0] addr, input logic [7:0] expected, input string name);
    logic [7:0] data;
    read_register(addr, data);
    check(data === expected, $sformatf("%s reads %h, expected %h", name, data, expected));
  endtask

  task automatic clear_status;
    write_register(ADDR_STATUS, 8'hff);
    write_register(ADDR_DROOP_COUNT, 8'h00);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk_ref);
    #(SAMPLE);
  endtask

  // The detector's output changes t_late after a reference edge and holds until the next one.
  task automatic set_late(input logic level);
    @(posedge clk_ref);
    #(T_LATE);
    late = level;
  endtask

  task automatic wait_lock(output bit seen);
    int count;
    count = 0;
    while (locked !== 1'b1 && count < LOCK_LIMIT) begin
      cycles(1);
      count++;
    end
    seen = locked === 1'b1;
  endtask

  task automatic wait_droop_end(output bit ended);
    int count;
    count = 0;
    while (droop === 1'b1 && count < CLOSE_LIMIT) begin
      cycles(1);
      count++;
    end
    ended = droop === 1'b0;
  endtask

  task automatic lock_on(input int channel, input logic [7:0] control);
    bit seen;
    program_trim(channel);
    write_register(ADDR_CONTROL, BAND_FORCE_ON | control);
    write_register(ADDR_CHANNEL, 8'(channel));
    #(SAMPLE);
    wait_lock(seen);
    check(seen, $sformatf("no lock on channel %0d", channel));
  endtask

  // Freeze to close with no loss of lock. With its read and clear cycles a window takes W + 2
  // cycles, so the read of window k falls k (W + 2) + 1 edges after the freeze.
  task automatic close_checks(input int freeze_edge, input int windows);
    check(droop_fall == freeze_edge + 1 + windows * (WINDOW + 2),
          $sformatf("closed %0d edges after the freeze, expected %0d", droop_fall - freeze_edge,
                    1 + windows * (WINDOW + 2)));
    check(div_fall == droop_fall && cp_rise == droop_fall,
          $sformatf("div_rst fell on edge %0d and cp_en rose on edge %0d, droop fell on edge %0d",
                    div_fall - freeze_edge, cp_rise - freeze_edge, droop_fall - freeze_edge));
    check(div_fall_off_edge == 0, "div_rst released off a reference edge");
    check(cal === 1'b0 && div_rst === 1'b0 && cp_en === 1'b1 && hold === 1'b0,
          $sformatf("after the close cal=%b div_rst=%b cp_en=%b hold=%b", cal, div_rst, cp_en, hold));
    check(lock_falls == 0 && locked === 1'b1, "locked cleared during the droop");
    check(droop_windows == windows, $sformatf("%0d count windows, expected %0d", droop_windows, windows));
    check(short_windows == 0, $sformatf("%0d windows not %0d cycles long", short_windows, WINDOW));
    check(hold_rises == 0, "hold raised during the droop");
  endtask

  // CASES
  int  freeze_edge;
  bit  seen, ended;

  task automatic freeze_on_first_late;
    begin_case("freeze on the first edge that sees late, locked with droop_en set");
    lock_on(5, RELOCK_ON | DROOP_ON);
    droop_counts = '{target(5), target(5)};
    clear_windows();
    clear_events();

    set_late(1'b1);
    check(cp_en === 1'b1 && droop === 1'b0, "frozen before an edge saw late");
    @(negedge clk_ref);
    #(SAMPLE);
    check(cp_en === 1'b0 && droop === 1'b0,
          $sformatf("falling edge after late left cp_en=%b droop=%b", cp_en, droop));
    cycles(1);
    freeze_edge = edge_index;
    check(cp_en === 1'b0 && droop === 1'b1 && locked === 1'b1,
          $sformatf("edge that saw late left cp_en=%b droop=%b locked=%b", cp_en, droop, locked));
    check(hold === 1'b0 && cal === 1'b0 && div_rst === 1'b0,
          $sformatf("freeze edge set hold=%b cal=%b div_rst=%b", hold, cal, div_rst));

    cycles(1);
    check(cal === 1'b1 && div_rst === 1'b1 && cnt_en === 1'b0 && cnt_clr === 1'b1,
          $sformatf("edge after the freeze: cal=%b div_rst=%b cnt_en=%b cnt_clr=%b",
                    cal, div_rst, cnt_en, cnt_clr));
    late = 1'b0;
    cycles(1);
    check(cnt_en === 1'b1 && cnt_clr === 1'b0 && cp_en === 1'b0,
          "first window not open one settling cycle after cal rose");

    wait_droop_end(ended);
    check(ended, "no close");
    close_checks(freeze_edge, 2);
    check(droop_rises == 1 && cp_falls == 1, $sformatf("%0d freezes", droop_rises));
    register_is(ADDR_STATUS, STATUS_LOCKED | STATUS_DROOP, "STATUS");
    register_is(ADDR_DROOP_COUNT, 8'd1, "DROOP_COUNT");
    end_case();
  endtask

  task automatic no_freeze_disabled;
    begin_case("no freeze with droop_en clear");
    write_register(ADDR_CONTROL, BAND_FORCE_ON | RELOCK_ON);
    clear_status();
    clear_events();
    set_late(1'b1);
    cycles(QUIET_CYCLES);
    late = 1'b0;
    cycles(2);
    check(droop_rises == 0 && cp_falls == 0 && hold_rises == 0 && lock_falls == 0,
          $sformatf("%0d freezes, %0d opens, %0d calibrations, %0d losses of lock",
                    droop_rises, cp_falls, hold_rises, lock_falls));
    register_is(ADDR_STATUS, STATUS_LOCKED, "STATUS");
    register_is(ADDR_DROOP_COUNT, 8'd0, "DROOP_COUNT");
    write_register(ADDR_CONTROL, BAND_FORCE_ON | RELOCK_ON | DROOP_ON);
    end_case();
  endtask

  // Late is already high on the write edge, and stays high through the calibration and the
  // first PULL_IN cycles of the new channel's pull-in.
  task automatic no_freeze_in_pull_in;
    int count;
    begin_case("no freeze in the pull-in after a channel change");
    clear_status();
    program_trim(8);
    clear_events();
    set_late(1'b1);
    write_register(ADDR_CHANNEL, 8'd8);
    #(SAMPLE);
    count = 0;
    while (cp_en !== 1'b1 && count < LOCK_LIMIT) begin
      cycles(1);
      count++;
    end
    check(cp_en === 1'b1 && locked === 1'b0, "no close after the channel write");
    cycles(PULL_IN);
    check(locked === 1'b0, "locked while late was still high");
    late = 1'b0;
    wait_lock(seen);
    check(seen, "no lock after the pull-in");
    check(droop_rises == 0 && cp_rises == 1 && cp_falls == 1 && hold_rises == 1,
          $sformatf("%0d freezes, %0d closes, %0d opens, %0d calibrations",
                    droop_rises, cp_rises, cp_falls, hold_rises));
    register_is(ADDR_STATUS, STATUS_LOCKED, "STATUS");
    register_is(ADDR_DROOP_COUNT, 8'd0, "DROOP_COUNT");
    end_case();
  endtask

  // Counts 2 off either way are refused, and a single near count is not enough.
  task automatic close_on_two_counts;
    int goal;
    begin_case("close after two counts within one of 4N");
    goal = target(8);
    clear_status();
    droop_counts = '{goal - 6, goal + 2, goal + 1, goal - 2, goal - 1, goal};
    clear_windows();
    clear_events();
    set_late(1'b1);
    cycles(1);
    freeze_edge = edge_index;
    late = 1'b0;
    wait_droop_end(ended);
    check(ended, "no close");
    close_checks(freeze_edge, 6);
    cycles(QUIET_CYCLES);
    check(locked === 1'b1 && lock_falls == 0, "lock lost after the close");
    check(droop_rises == 1, $sformatf("%0d freezes", droop_rises));
    register_is(ADDR_STATUS, STATUS_LOCKED | STATUS_DROOP, "STATUS");
    register_is(ADDR_DROOP_COUNT, 8'd1, "DROOP_COUNT");
    end_case();
  endtask

  // A ring held 3% slow on channel 10 counts 77.6 against 79 to 81.
  task automatic limit_then_relock;
    int count;
    begin_case("counts 3% low: loss of lock 250 cycles after the freeze, one recalibration");
    lock_on(10, RELOCK_ON | DROOP_ON);
    clear_status();
    droop_counts = '{78, 77, 78, 78, 77, 78, 77, 78, 78, 77, 78, 77, 78, 78, 77,
                    78, 77, 78, 78, 77, 78, 77, 78, 78, 77};
    clear_windows();
    clear_events();
    set_late(1'b1);
    cycles(1);
    freeze_edge = edge_index;
    late = 1'b0;
    count = 0;
    while (locked === 1'b1 && count < CLOSE_LIMIT) begin
      check(droop === 1'b1 && cp_en === 1'b0 && (cal === 1'b1 || count == 0),
            "loop not frozen while locked");
      cycles(1);
      count++;
    end
    check(lock_fall == freeze_edge + LIMIT,
          $sformatf("locked cleared %0d edges after the freeze", lock_fall - freeze_edge));
    check(droop === 1'b0 && droop_fall == lock_fall, "droop not low with the loss of lock");
    wait_lock(seen);
    check(seen, "no lock after the recalibration");
    check(hold_rises == 1 && hold_rise == lock_fall + 1,
          $sformatf("%0d calibrations, the first %0d edges after the loss", hold_rises,
                    hold_rise - lock_fall));
    check(cp_rises == 1 && cal_falls == 1 && div_falls == 1,
          $sformatf("%0d closes, cal fell %0d times and div_rst %0d times", cp_rises, cal_falls,
                    div_falls));
    check(droop_windows == (LIMIT - 2) / (WINDOW + 2) + 1,
          $sformatf("%0d count windows opened before the limit", droop_windows));
    register_is(ADDR_STATUS, STATUS_LOCKED | STATUS_LOCK_LOST | STATUS_DROOP, "STATUS");
    register_is(ADDR_DROOP_COUNT, 8'd1, "DROOP_COUNT");
    end_case();
  endtask

  // Without relock the loop closes unlocked on the next edge and the detector locks again.
  task automatic limit_without_relock;
    int count;
    begin_case("counts 3% low, relock_en clear: loss of lock, close, lock without calibration");
    write_register(ADDR_CONTROL, BAND_FORCE_ON | DROOP_ON);
    clear_status();
    droop_counts = '{77, 78};
    clear_windows();
    clear_events();
    set_late(1'b1);
    cycles(1);
    freeze_edge = edge_index;
    late = 1'b0;
    count = 0;
    while (locked === 1'b1 && count < CLOSE_LIMIT) begin
      cycles(1);
      count++;
    end
    check(lock_fall == freeze_edge + LIMIT,
          $sformatf("locked cleared %0d edges after the freeze", lock_fall - freeze_edge));
    cycles(1);
    check(cp_rise == lock_fall + 1 && div_fall == lock_fall + 1 && cal === 1'b0,
          "loop not closed on the edge after the loss of lock");
    wait_lock(seen);
    check(seen, "no lock after the close");
    check(hold_rises == 0 && droop_rises == 1, $sformatf("%0d calibrations and %0d freezes",
                                                         hold_rises, droop_rises));
    register_is(ADDR_STATUS, STATUS_LOCKED | STATUS_LOCK_LOST | STATUS_DROOP, "STATUS");
    write_register(ADDR_CONTROL, BAND_FORCE_ON | RELOCK_ON | DROOP_ON);
    end_case();
  endtask

  // One droop a loop: late for one edge, two near counts, a close, then the quiet interval, so
  // the next droop is an event of its own.
  task automatic one_droop;
    set_late(1'b1);
    cycles(1);
    late = 1'b0;
    wait_droop_end(ended);
    check(ended, "no close");
    cycles(QUIET);
  endtask

  task automatic count_saturates;
    begin_case("event count saturates at 255");
    clear_status();
    droop_counts = '{target(10)};
    clear_windows();
    clear_events();
    one_droop();
    register_is(ADDR_DROOP_COUNT, 8'd1, "DROOP_COUNT after 1 event");
    repeat (COUNT_MAX - 2) one_droop();
    register_is(ADDR_DROOP_COUNT, 8'd254, "DROOP_COUNT after 254 events");
    one_droop();
    register_is(ADDR_DROOP_COUNT, 8'd255, "DROOP_COUNT after 255 events");
    repeat (5) one_droop();
    register_is(ADDR_DROOP_COUNT, 8'd255, "DROOP_COUNT after 260 events");
    check(droop_rises == COUNT_MAX + 5 && lock_falls == 0,
          $sformatf("%0d freezes and %0d losses of lock", droop_rises, lock_falls));

    // An event on the clearing write is kept.
    set_late(1'b1);
    write_register(ADDR_DROOP_COUNT, 8'h00);
    #(SAMPLE);
    late = 1'b0;
    check(droop === 1'b1, "no freeze on the clearing write");
    wait_droop_end(ended);
    register_is(ADDR_DROOP_COUNT, 8'd1, "DROOP_COUNT cleared on an event");
    write_register(ADDR_DROOP_COUNT, 8'h00);
    register_is(ADDR_DROOP_COUNT, 8'd0, "DROOP_COUNT cleared");
    register_is(ADDR_STATUS, STATUS_LOCKED | STATUS_DROOP, "STATUS");
    write_register(ADDR_STATUS, STATUS_DROOP);
    register_is(ADDR_STATUS, STATUS_LOCKED, "STATUS after clearing the droop bit");
    end_case();
  endtask

  task automatic channel_write_in_droop;
    int write_edge;
    begin_case("channel write during a droop");
    clear_status();
    cycles(QUIET);
    program_trim(3);
    droop_counts = '{target(10) - 5};
    clear_windows();
    clear_events();
    set_late(1'b1);
    cycles(1);
    late = 1'b0;
    cycles(35);
    check(droop === 1'b1 && cnt_en === 1'b1, "not counting 35 cycles after the freeze");
    write_register(ADDR_CHANNEL, 8'd3);
    #(SAMPLE);
    write_edge = edge_index;
    check(droop === 1'b0 && hold === 1'b1 && locked === 1'b0 && cp_en === 1'b0,
          $sformatf("write edge left droop=%b hold=%b locked=%b cp_en=%b", droop, hold, locked,
                    cp_en));
    check(cal === 1'b1 && div_rst === 1'b1 && cnt_en === 1'b0 && cnt_clr === 1'b1,
          $sformatf("write edge left cal=%b div_rst=%b cnt_en=%b cnt_clr=%b", cal, div_rst,
                    cnt_en, cnt_clr));
    wait_lock(seen);
    check(seen, "no lock on the new channel");
    check(hold_rises == 1 && hold_rise == write_edge && cp_rises == 1 && cal_falls == 1
          && div_falls == 1,
          $sformatf("%0d calibrations, %0d closes, cal fell %0d times, div_rst %0d times",
                    hold_rises, cp_rises, cal_falls, div_falls));
    check({p, s} === 5'(N_FIRST + 3), $sformatf("p=%0d s=%0d after the change", p, s));
    register_is(ADDR_STATUS, STATUS_LOCKED | STATUS_DROOP, "STATUS");
    register_is(ADDR_DROOP_COUNT, 8'd1, "DROOP_COUNT");
    end_case();
  endtask

  // Late comes back gap edges after every close, as the pull-in of a ring still slow would
  // raise it, until locked clears or CLOSE_LIMIT cycles have passed.
  task automatic run_chain(input int gap, output int last_freeze);
    int count;
    set_late(1'b1);
    cycles(1);
    freeze_edge = edge_index;
    last_freeze = edge_index;
    late = 1'b0;
    count = 0;
    while (locked === 1'b1 && count < CLOSE_LIMIT) begin
      if (droop === 1'b0) begin
        check(droop_fall == last_freeze + 1 + 2 * (WINDOW + 2),
              $sformatf("closed %0d edges after a freeze of the chain", droop_fall - last_freeze));
        cycles(gap - 2);
        set_late(1'b1);
        cycles(1);
        late = 1'b0;
        check(droop === 1'b1, $sformatf("no freeze %0d edges after a close", gap));
        last_freeze = edge_index;
        count += gap;
      end else begin
        cycles(1);
        count++;
      end
    end
  endtask

  // A ring 2% slow at N = 10 counts 39.2 against 40, so every Count closes on two reads of 39.
  task automatic chain_then_relock;
    int last_freeze;
    begin_case("chain of freezes 2% low: loss of lock within the limit of the first freeze, one recalibration");
    lock_on(0, RELOCK_ON | DROOP_ON);
    clear_status();
    droop_counts = '{target(0) - 1};
    clear_windows();
    clear_events();
    run_chain(CHAIN_GAP, last_freeze);
    check(locked === 1'b0, "chain of freezes never lost lock");
    check(lock_fall - freeze_edge >= LIMIT && lock_fall - freeze_edge <= LIMIT + WINDOW + 2,
          $sformatf("locked cleared %0d edges after the first freeze, expected %0d to %0d",
                    lock_fall - freeze_edge, LIMIT, LIMIT + WINDOW + 2));
    check(droop === 1'b0 && droop_fall == lock_fall, "droop not low with the loss of lock");
    check(droop_rises > 1 && lock_falls == 1,
          $sformatf("%0d freezes and %0d losses of lock", droop_rises, lock_falls));
    wait_lock(seen);
    check(seen, "no lock after the recalibration");
    check(hold_rises == 1 && hold_rise == lock_fall + 1,
          $sformatf("%0d calibrations, the first %0d edges after the loss", hold_rises,
                    hold_rise - lock_fall));
    register_is(ADDR_STATUS, STATUS_LOCKED | STATUS_LOCK_LOST | STATUS_DROOP, "STATUS");
    register_is(ADDR_DROOP_COUNT, 8'd1, "DROOP_COUNT");
    end_case();
  endtask

  // Each droop reads 38 against 40 for 14 windows and then closes, 161 edges after its freeze.
  // The second freeze comes QUIET + 1 edges after the first close, so a count carried over
  // from the first freeze would pass the limit during the second droop.
  task automatic two_droops_apart;
    int goal, first_close;
    begin_case("two droops QUIET + 1 edges apart: two events, no loss of lock");
    goal = target(0);
    clear_status();
    droop_counts = {};
    repeat (14) droop_counts.push_back(goal - 2);
    droop_counts.push_back(goal);
    droop_counts.push_back(goal);
    clear_windows();
    clear_events();
    set_late(1'b1);
    cycles(1);
    freeze_edge = edge_index;
    late = 1'b0;
    wait_droop_end(ended);
    check(ended, "no close of the first droop");
    close_checks(freeze_edge, 16);
    first_close = droop_fall;

    repeat (14) droop_counts.push_back(goal - 2);
    droop_counts.push_back(goal);
    droop_counts.push_back(goal);
    clear_windows();
    cycles(QUIET - 1);
    set_late(1'b1);
    cycles(1);
    freeze_edge = edge_index;
    late = 1'b0;
    check(droop === 1'b1 && freeze_edge == first_close + QUIET + 1,
          $sformatf("second freeze %0d edges after the first close", freeze_edge - first_close));
    wait_droop_end(ended);
    check(ended, "no close of the second droop");
    close_checks(freeze_edge, 16);

    cycles(QUIET_CYCLES);
    check(locked === 1'b1 && lock_falls == 0, "lock lost after the second close");
    check(droop_rises == 2, $sformatf("%0d freezes", droop_rises));
    register_is(ADDR_STATUS, STATUS_LOCKED | STATUS_DROOP, "STATUS");
    register_is(ADDR_DROOP_COUNT, 8'd2, "DROOP_COUNT");
    end_case();
  endtask

  // A freeze QUIET edges after a close still joins the chain. Here the limit passes while the
  // loop is closed, so locked clears on the edge after the next freeze.
  task automatic chain_past_limit_without_relock;
    int last_freeze;
    begin_case("chain of freezes QUIET edges after each close, relock_en clear: loss of lock after the next freeze, close, lock");
    write_register(ADDR_CONTROL, BAND_FORCE_ON | DROOP_ON);
    clear_status();
    droop_counts = '{target(0) - 1};
    clear_windows();
    clear_events();
    run_chain(QUIET, last_freeze);
    check(locked === 1'b0, "chain of freezes never lost lock");
    check(lock_fall == last_freeze + 1 && lock_fall - freeze_edge > LIMIT
          && lock_fall - freeze_edge <= LIMIT + QUIET,
          $sformatf("locked cleared %0d edges after the first freeze and %0d after the last",
                    lock_fall - freeze_edge, lock_fall - last_freeze));
    cycles(1);
    check(cp_rise == lock_fall + 1 && div_fall == lock_fall + 1 && cal === 1'b0,
          "loop not closed on the edge after the loss of lock");
    wait_lock(seen);
    check(seen, "no lock after the close");
    check(hold_rises == 0 && droop_rises > 1,
          $sformatf("%0d calibrations and %0d freezes", hold_rises, droop_rises));
    register_is(ADDR_STATUS, STATUS_LOCKED | STATUS_LOCK_LOST | STATUS_DROOP, "STATUS");
    register_is(ADDR_DROOP_COUNT, 8'd1, "DROOP_COUNT");
    write_register(ADDR_CONTROL, BAND_FORCE_ON | RELOCK_ON | DROOP_ON);
    end_case();
  endtask

  // RUN
  initial begin
    repeat (3) @(posedge clk_ref);
    rst_n = 1'b1;
    write_register(ADDR_BAND_FORCE, 8'd16);

    freeze_on_first_late();
    no_freeze_disabled();
    no_freeze_in_pull_in();
    close_on_two_counts();
    limit_then_relock();
    limit_without_relock();
    count_saturates();
    channel_write_in_droop();
    chain_then_relock();
    two_droops_apart();
    chain_past_limit_without_relock();

    foreach (missed[i])
      $display("missed: %s", missed[i]);
    $display("droop bench: %0d cases, %0d misses", cases, missed.size());
    $finish(0);
  end

endmodule
