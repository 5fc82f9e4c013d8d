// Supply-droop tracking, which freezes the locked loop and closes it again in phase.
module ctrl_droop #(
  parameter int DROOP_WINDOW = 8,
  parameter int DROOP_LIMIT  = 250,
  parameter int DROOP_QUIET  = 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       late,         // UP still high t_late after the last reference edge
  input  logic       droop_en,
  input  logic       locked,
  input  logic       loop_closed,  // sequencer in RUN
  input  logic       restart,
  input  logic [3:0] channel,
  input  logic [9:0] cnt,
  output logic       onset,        // event, on the freeze that starts a chain
  output logic       expired,      // loss of lock, on the edge that ends Count
  output logic       mask,         // lock detector halted
  output logic       droop,
  output logic       cp_en,
  output logic       cal,
  output logic       div_rst,
  output logic       cnt_en,
  output logic       cnt_clr
);

  localparam int WINDOW_WIDTH  = $clog2(DROOP_WINDOW);
  localparam int ELAPSED_WIDTH = $clog2(DROOP_LIMIT);
  localparam int QUIET_WIDTH   = $clog2(DROOP_QUIET + 1);

  typedef enum logic [2:0] {
    IDLE, FOLLOW, SETTLE, COUNT, READ, RELEASE
  } state_t;

  state_t                   state;
  logic [WINDOW_WIDTH-1:0]  timer;
  logic [ELAPSED_WIDTH-1:0] elapsed;      // reference cycles since the chain's first Freeze
  logic [QUIET_WIDTH-1:0]   quiet;        // cycles left in which a freeze joins the chain
  logic                     near_once;    // last count was within one of the target

  // TARGET
  logic [4:0]  n;
  logic [10:0] target;
  logic        near;

  assign n      = 5'd10 + 5'(channel);
  assign target = 11'(DROOP_WINDOW / 2) * 11'(n);
  assign near   = {1'b0, cnt} + 11'd1 >= target && {1'b0, cnt} <= target + 11'd1;

  // EVENTS
  logic following, chained, freeze, at_limit;

  assign following = state == FOLLOW || state == SETTLE || state == COUNT || state == READ;
  assign chained   = quiet != '0;
  assign freeze    = state == IDLE && late && droop_en && locked && loop_closed && !restart;
  assign onset     = freeze && !chained;
  assign at_limit  = elapsed == ELAPSED_WIDTH'(DROOP_LIMIT - 1);
  assign expired   = following && at_limit;
  assign mask      = state != IDLE;

  // EARLY STOP
  // Late settles within t_late of the rising edge, well inside the first half period, so the
  // pump is stopped on the falling edge ahead of the freeze, half a period sooner. The rising
  // edge that follows sees the same late and starts the sequence. Should that edge not freeze
  // (a restart or a loss of lock on it), the pump has missed one comparison and no more.
  logic pump_on, early_stop;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      early_stop <= 1'b0;
    else
      early_stop <= freeze;

  assign cp_en = pump_on && !early_stop;

  // SEQUENCE
  // Outside a droop the outputs rest at the sequencer's RUN levels (cp_en and cnt_clr high,
  // the rest low), so pll_ctrl can merge the two with plain ANDs and ORs.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      timer     <= '0;
      elapsed   <= '0;
      quiet     <= '0;
      near_once <= 1'b0;
      droop     <= 1'b0;
      pump_on   <= 1'b1;
      cal       <= 1'b0;
      div_rst   <= 1'b0;
      cnt_en    <= 1'b0;
      cnt_clr   <= 1'b1;
    end else if (restart && state != IDLE) begin
      // The sequencer raises cal and div_rst and drops cp_en on this edge. Ours are let go one
      // edge later, to keep any merged output from seeing both sources change at once.
      state   <= RELEASE;
      droop   <= 1'b0;
      cnt_en  <= 1'b0;
      cnt_clr <= 1'b1;
    end else begin
      // The chain's elapsed count also runs in the gaps between its freezes. It stops at the
      // limit, so a freeze that joins the chain after the limit has passed ends it at once.
      if ((following || chained) && !at_limit)
        elapsed <= elapsed + 1'b1;
      if (state == IDLE && chained)
        quiet <= quiet - 1'b1;
      if (timer != '0)
        timer <= timer - 1'b1;

      case (state)
        // FREEZE
        IDLE:
          if (freeze) begin
            pump_on   <= 1'b0;
            droop     <= 1'b1;
            quiet     <= '0;
            near_once <= 1'b0;
            state     <= FOLLOW;
            if (!chained)
              elapsed <= '0;
          end

        // The pump is off for a whole cycle before the prescaler changes mode, so a divider
        // edge cut short by the switch can never reach vctrl.
        FOLLOW: begin
          cal     <= 1'b1;
          div_rst <= 1'b1;
          state   <= SETTLE;
        end

        // COUNT WINDOWS BACK TO BACK
        SETTLE: begin
          cnt_clr <= 1'b0;
          cnt_en  <= 1'b1;
          timer   <= WINDOW_WIDTH'(DROOP_WINDOW - 1);
          state   <= COUNT;
        end

        COUNT:
          if (timer == '0) begin
            cnt_en <= 1'b0;
            state  <= READ;
          end

        // READ ONE CYCLE AFTER CNT_EN FELL, THEN CLOSE OR COUNT AGAIN
        READ: begin
          cnt_clr   <= 1'b1;
          near_once <= near;
          state     <= SETTLE;
          if (near && near_once) begin
            pump_on <= 1'b1;
            cal     <= 1'b0;
            div_rst <= 1'b0;
            droop   <= 1'b0;
            quiet   <= QUIET_WIDTH'(DROOP_QUIET);
            state   <= IDLE;
          end
        end

        // HAND BACK TO THE SEQUENCER
        // After the limit this closes the loop unlocked. With relock_en set the restart comes on
        // this edge instead, and the outputs are let go on the next.
        RELEASE: begin
          pump_on <= 1'b1;
          cal     <= 1'b0;
          div_rst <= 1'b0;
          state   <= IDLE;
        end

        default: state <= IDLE;
      endcase

      // 1 US LIMIT
      // This overrides a close on the same edge, which a chain of freezes can give.
      if (expired) begin
        quiet   <= '0;
        droop   <= 1'b0;
        pump_on <= 1'b0;
        cal     <= 1'b1;
        div_rst <= 1'b1;
        cnt_en  <= 1'b0;
        cnt_clr <= 1'b1;
        state   <= RELEASE;
      end
    end
  end

endmodule
