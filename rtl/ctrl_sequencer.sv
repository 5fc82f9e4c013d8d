// Start-up, band search, gain trim and loop close of the PLL.
module ctrl_sequencer #(
  parameter int BIAS_CYCLES   = 12,
  parameter int RING_CYCLES   = 4,
  parameter int HOLD_CYCLES   = 14,
  parameter int SEARCH_SETTLE = 2,
  parameter int SEARCH_WINDOW = 16,
  parameter int TRIM_WINDOW   = ctrl_calibration::TRIM_WINDOW,
  parameter int TRIM_GAIN     = ctrl_calibration::TRIM_GAIN,
  parameter int ICP_OFFSET    = ctrl_calibration::ICP_OFFSET
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] channel,
  input  logic       restart,           // channel write or relock
  input  logic       band_force,
  input  logic [4:0] band_force_value,
  input  logic       icp_force,
  input  logic [4:0] icp_force_value,
  input  logic [9:0] cnt,
  output logic [4:0] band,
  output logic [4:0] icp,
  output logic       hold,
  output logic [1:0] sel,
  output logic       cal,
  output logic       div_rst,
  output logic       cp_en,
  output logic       cnt_en,
  output logic       cnt_clr,
  output logic       bias_en,
  output logic       ring_en,
  output logic       cal_fail,
  output logic       calibrating
);

  localparam int TIMER_MAX = max4(BIAS_CYCLES, RING_CYCLES, HOLD_CYCLES,
                                  max4(SEARCH_SETTLE, SEARCH_WINDOW, TRIM_WINDOW, 1));
  localparam int TIMER_WIDTH    = $clog2(TIMER_MAX);
  localparam int N_MAX          = 20;
  localparam int DIVIDEND_WIDTH = $clog2(TRIM_GAIN * N_MAX + 512);  // half the largest difference added

  localparam logic [1:0] SEL_LOW    = 2'b00;
  localparam logic [1:0] SEL_MIDDLE = 2'b01;
  localparam logic [1:0] SEL_HIGH   = 2'b10;

  // Steps 0 to 4 set the band bits MSB first, steps 5 and 6 count the other neighbour,
  // steps 7 and 8 count at the low and high taps.
  localparam logic [3:0] STEP_LAST_BIT  = 4'd4;
  localparam logic [3:0] STEP_NEIGHBOUR = 4'd5;
  localparam logic [3:0] STEP_RECOUNT   = 4'd6;
  localparam logic [3:0] STEP_TRIM_LOW  = 4'd7;
  localparam logic [3:0] STEP_TRIM_HIGH = 4'd8;
  localparam logic [9:0] RECOUNT_SLACK  = 10'd2;  // counts of quantisation and hold error

  typedef enum logic [3:0] {
    IDLE, BIAS, RING, HOLD, SETTLE, COUNT, WAIT, CODE, RUN, FAIL
  } state_t;

  state_t                 state;
  logic [TIMER_WIDTH-1:0] timer;
  logic [3:0]             step;
  logic [4:0]             band_kept;      // slowest band found at or above target so far
  logic                   any_kept;
  logic [9:0]             count_kept;     // count of band_kept, then the low-tap count
  logic [9:0]             count_last;     // last search count, then the high-tap count
  logic [9:0]             count_neighbour;  // first count of the other neighbour
  logic                   searched_again;
  logic                   divide_start;
  logic                   divide_busy;
  logic [DIVIDEND_WIDTH-1:0] quotient;

  // TARGETS
  logic [4:0]  n;
  logic [11:0] search_target, trim_target;

  assign n             = 5'd10 + 5'(channel);
  assign search_target = 12'(SEARCH_WINDOW / 2) * 12'(n);
  assign trim_target   = 12'(TRIM_WINDOW / 2) * 12'(n);

  // BAND SEARCH DECISIONS
  logic       keep;
  logic [4:0] band_kept_next;
  logic       any_kept_next;
  logic [4:0] step_bit;
  logic [4:0] lower_band;
  logic [9:0] lower_count, upper_count;
  logic       lower_chosen;
  logic [4:0] band_found;

  assign keep           = 12'(cnt) >= search_target;
  assign band_kept_next = keep ? band : band_kept;
  assign any_kept_next  = any_kept || keep;
  assign step_bit       = 5'b01000 >> step;

  // Without a kept bit band 0 was never counted: step 5 counts it against band 1 from step 4.
  assign lower_band   = any_kept ? band_kept : 5'd0;
  assign lower_count  = any_kept ? count_kept : cnt;
  assign upper_count  = any_kept ? cnt : count_last;
  assign lower_chosen = distance(lower_count, search_target)
                     <= distance(upper_count, search_target) + 12'(ctrl_calibration::BAND_TIE);
  assign band_found   = (any_kept && band_kept == 5'd31) ? 5'd31
                      : lower_chosen ? lower_band : lower_band + 1'b1;

  // A droop during the search reads a band slow, and the search then settles on a faster one.
  // Two counts show it: a slower neighbour that now reaches the target, which the search had
  // found below it, and a neighbour whose second count moved. Either starts the search
  // again, once.
  logic neighbour_reaches, recount_moved;
  assign neighbour_reaches = any_kept && band_kept != 5'd31
                          && 12'(cnt) >= search_target + 12'(RECOUNT_SLACK);
  assign recount_moved     = distance(cnt, 12'(count_neighbour)) > 12'(RECOUNT_SLACK);

  // TRIM RESULT
  logic signed [11:0] difference;
  logic [DIVIDEND_WIDTH-1:0] dividend;
  logic       fail;
  logic [4:0] icp_trimmed;

  assign difference = $signed({2'b00, count_last}) - $signed({2'b00, count_kept});
  assign dividend   = DIVIDEND_WIDTH'(TRIM_GAIN * n) + DIVIDEND_WIDTH'(difference[10:1]);
  assign fail       = (band == 5'd0 && trim_target > 12'(count_last))
                   || (band == 5'd31 && trim_target < 12'(count_kept))
                   || 15'(5) * 15'(difference) < 15'(14) * 15'(n)
                   || difference[11];

  assign icp_trimmed = quotient <= DIVIDEND_WIDTH'(ICP_OFFSET) ? 5'd0
                     : quotient - DIVIDEND_WIDTH'(ICP_OFFSET) >= DIVIDEND_WIDTH'(31) ? 5'd31
                     : 5'(quotient - DIVIDEND_WIDTH'(ICP_OFFSET));

  ctrl_divide #(
    .WIDTH(DIVIDEND_WIDTH),
    .DIVISOR_WIDTH(10)
  ) divide (
    .clk     (clk),
    .rst_n   (rst_n),
    .start   (divide_start),
    .dividend(dividend),
    .divisor (difference[9:0]),
    .quotient(quotient),
    .busy    (divide_busy)
  );

  assign calibrating = state != RUN && state != FAIL;

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      step         <= '0;
      band         <= 5'd16;
      icp          <= 5'd16;
      band_kept    <= '0;
      any_kept     <= 1'b0;
      count_kept   <= '0;
      count_last   <= '0;
      count_neighbour <= '0;
      searched_again <= 1'b0;
      divide_start <= 1'b0;
      hold         <= 1'b1;
      sel          <= SEL_MIDDLE;
      cal          <= 1'b1;
      div_rst      <= 1'b1;
      cp_en        <= 1'b0;
      cnt_en       <= 1'b0;
      cnt_clr      <= 1'b1;
      bias_en      <= 1'b0;
      ring_en      <= 1'b0;
      cal_fail     <= 1'b0;
    end else if (restart && state != IDLE && state != BIAS && state != RING) begin
      state        <= HOLD;
      timer        <= TIMER_WIDTH'(HOLD_CYCLES - 1);
      step         <= '0;
      any_kept     <= 1'b0;
      searched_again <= 1'b0;
      divide_start <= 1'b0;
      hold         <= 1'b1;
      sel          <= SEL_MIDDLE;
      cal          <= 1'b1;
      div_rst      <= 1'b1;
      cp_en        <= 1'b0;
      cnt_en       <= 1'b0;
      cnt_clr      <= 1'b1;
      cal_fail     <= 1'b0;
    end else begin
      divide_start <= 1'b0;
      if (timer != '0)
        timer <= timer - 1'b1;

      case (state)
        // START-UP
        IDLE: begin
          bias_en <= 1'b1;
          timer   <= TIMER_WIDTH'(BIAS_CYCLES - 1);
          state   <= BIAS;
        end

        BIAS:
          if (timer == '0) begin
            ring_en <= 1'b1;
            timer   <= TIMER_WIDTH'(RING_CYCLES - 1);
            state   <= RING;
          end

        RING:
          if (timer == '0) begin
            timer <= TIMER_WIDTH'(HOLD_CYCLES - 1);
            state <= HOLD;
          end

        // HOLD, THEN SEARCH OR FORCED BAND
        HOLD:
          if (timer == '0) begin
            state <= SETTLE;
            if (band_force) begin
              band  <= band_force_value;
              step  <= STEP_TRIM_LOW;
              sel   <= SEL_LOW;
              timer <= TIMER_WIDTH'(HOLD_CYCLES - 1);
            end else begin
              band      <= 5'b10000;
              band_kept <= '0;
              step      <= '0;
              timer     <= TIMER_WIDTH'(SEARCH_SETTLE - 1);
            end
          end

        // COUNT ONE WINDOW
        SETTLE:
          if (timer == '0) begin
            cnt_clr <= 1'b0;
            cnt_en  <= 1'b1;
            timer   <= step >= STEP_TRIM_LOW ? TIMER_WIDTH'(TRIM_WINDOW - 1)
                                         : TIMER_WIDTH'(SEARCH_WINDOW - 1);
            state   <= COUNT;
          end

        COUNT:
          if (timer == '0) begin
            cnt_en <= 1'b0;
            state  <= WAIT;
          end

        // READ THE COUNT ONE CYCLE AFTER CNT_EN FELL
        WAIT: begin
          cnt_clr <= 1'b1;
          step    <= step + 1'b1;
          state   <= SETTLE;
          timer   <= TIMER_WIDTH'(SEARCH_SETTLE - 1);

          if (step <= STEP_LAST_BIT) begin
            any_kept   <= any_kept_next;
            band_kept  <= band_kept_next;
            count_last <= cnt;
            if (keep)
              count_kept <= cnt;

            if (step != STEP_LAST_BIT)
              band <= band_kept_next | step_bit;
            else if (!any_kept_next)
              band <= 5'd0;
            else if (band_kept_next == 5'd31)
              band <= 5'd31;
            else
              band <= band_kept_next + 1'b1;
          end

          if (step == STEP_NEIGHBOUR)
            count_neighbour <= cnt;

          if (!searched_again && ((step == STEP_NEIGHBOUR && neighbour_reaches)
                                  || (step == STEP_RECOUNT && recount_moved))) begin
            band           <= 5'b10000;
            band_kept      <= '0;
            any_kept       <= 1'b0;
            step           <= '0;
            searched_again <= 1'b1;
          end else if (step == STEP_RECOUNT) begin
            band  <= band_found;
            sel   <= SEL_LOW;
            timer <= TIMER_WIDTH'(HOLD_CYCLES - 1);
          end

          if (step == STEP_TRIM_LOW) begin
            count_kept <= cnt;
            sel        <= SEL_HIGH;
            timer      <= TIMER_WIDTH'(HOLD_CYCLES - 1);
          end

          if (step == STEP_TRIM_HIGH) begin
            count_last   <= cnt;
            sel          <= SEL_MIDDLE;
            divide_start <= 1'b1;
            timer        <= TIMER_WIDTH'(HOLD_CYCLES - 1);
            state        <= CODE;
          end
        end

        // PUMP CODE, THEN CLOSE OR FAIL
        CODE:
          if (timer == '0 && !divide_busy && !divide_start) begin
            if (fail) begin
              cal_fail <= 1'b1;
              state    <= FAIL;
            end else begin
              icp     <= icp_force ? icp_force_value : icp_trimmed;
              hold    <= 1'b0;
              cal     <= 1'b0;
              div_rst <= 1'b0;
              cp_en   <= 1'b1;
              state   <= RUN;
            end
          end

        RUN, FAIL: ;

        default: state <= IDLE;
      endcase
    end
  end

  // HELPERS
  function automatic logic [11:0] distance(input logic [9:0] count, input logic [11:0] target);
    return 12'(count) >= target ? 12'(count) - target : target - 12'(count);
  endfunction

  function automatic int max4(input int a, input int b, input int c, input int d);
    int result;
    result = a;
    if (b > result) result = b;
    if (c > result) result = c;
    if (d > result) result = d;
    return result;
  endfunction

endmodule
