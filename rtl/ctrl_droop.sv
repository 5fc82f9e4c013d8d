// Supply-droop tracking, which freezes the locked loop and closes it again in phase.
module ctrl_droop #(
  parameter int DROOP_WINDOW = 8,
  parameter int DROOP_LIMIT  = 250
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
  output logic       freeze,       // event, on the edge that opens the loop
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

  typedef enum logic [2:0] {
    IDLE, FOLLOW, SETTLE, COUNT, READ, RELEASE
  } state_t;

  state_t                   state;
  logic [WINDOW_WIDTH-1:0]  timer;
  logic [ELAPSED_WIDTH-1:0] elapsed;      // reference cycles since Freeze
  logic                     near_once;    // last count was within one of the target

  // TARGET
  logic [4:0]  n;
  logic [10:0] target;
  logic        near;

  assign n      = 5'd10 + 5'(channel);
  assign target = 11'(DROOP_WINDOW / 2) * 11'(n);
  assign near   = {1'b0, cnt} + 11'd1 >= target && {1'b0, cnt} <= target + 11'd1;

  // EVENTS
  logic following;

  assign following = state == FOLLOW || state == SETTLE || state == COUNT || state == READ;
  assign freeze    = state == IDLE && late && droop_en && locked && loop_closed && !restart;
  assign expired   = following && elapsed == ELAPSED_WIDTH'(DROOP_LIMIT - 1);
  assign mask      = state != IDLE;

  // SEQUENCE
  // Outside a droop the outputs rest at the sequencer's RUN levels (cp_en and cnt_clr high,
  // the rest low), so pll_ctrl can merge the two with plain ANDs and ORs.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      timer     <= '0;
      elapsed   <= '0;
      near_once <= 1'b0;
      droop     <= 1'b0;
      cp_en     <= 1'b1;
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
      if (following)
        elapsed <= elapsed + 1'b1;
      if (timer != '0)
        timer <= timer - 1'b1;

      case (state)
        // FREEZE
        IDLE:
          if (freeze) begin
            cp_en     <= 1'b0;
            droop     <= 1'b1;
            elapsed   <= '0;
            near_once <= 1'b0;
            state     <= FOLLOW;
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
            cp_en   <= 1'b1;
            cal     <= 1'b0;
            div_rst <= 1'b0;
            droop   <= 1'b0;
            state   <= IDLE;
          end
        end

        // HAND BACK TO THE SEQUENCER
        // After the limit this closes the loop unlocked. With relock_en set the restart comes on
        // this edge instead, and the outputs are let go on the next.
        RELEASE: begin
          cp_en   <= 1'b1;
          cal     <= 1'b0;
          div_rst <= 1'b0;
          state   <= IDLE;
        end

        default: state <= IDLE;
      endcase

      // 1 US LIMIT
      // This overrides a close on the same edge, which the default window and limit never give.
      if (expired) begin
        droop   <= 1'b0;
        cp_en   <= 1'b0;
        cal     <= 1'b1;
        div_rst <= 1'b1;
        cnt_en  <= 1'b0;
        cnt_clr <= 1'b1;
        state   <= RELEASE;
      end
    end
  end

endmodule
