// Lock detector counting div_clk edges against reference windows.
module ctrl_lock_detect #(
  parameter int LOCK_WINDOW      = 32,
  parameter int LOCK_SET_WINDOWS = 8
) (
  input  logic clk_ref,
  input  logic rst_n,
  input  logic div_clk,
  input  logic run,        // loop closed, low holds the detector in reset
  input  logic restart,    // calibration starts on this edge
  input  logic mask,       // droop sequence, windows halted with locked kept
  input  logic drop,       // droop limit reached, lock lost on this edge
  output logic locked,
  output logic lost        // one-cycle pulse on loss of lock
);

  localparam int CYCLE_WIDTH = $clog2(LOCK_WINDOW);
  localparam int COUNT_WIDTH = $clog2(16 * LOCK_WINDOW);
  localparam int CLEAN_WIDTH = $clog2(LOCK_SET_WINDOWS + 1);

  // DIV_CLK DOMAIN
  logic [3:0] gray;
  logic [3:0] gray_binary;

  assign gray_binary = gray_to_binary(gray);

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n)
      gray <= '0;
    else
      gray <= binary_to_gray(gray_binary + 1'b1);
  end

  // SAMPLE AND SYNCHRONISE
  // The count is sampled on the falling reference edge, half a cycle away from the divider
  // edges of a locked loop, and resolved for another half cycle before use.
  logic [3:0] gray_fall, gray_sync;
  logic [3:0] edges, edges_last, step;

  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      gray_fall <= '0;
    else
      gray_fall <= gray;
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      gray_sync  <= '0;
      edges_last <= '0;
    end else begin
      gray_sync  <= gray_fall;
      edges_last <= edges;
    end
  end

  assign edges = gray_to_binary(gray_sync);
  assign step  = edges - edges_last;

  // WINDOW START
  // The sampled count trails the divider by two reference cycles, so the first window opens
  // two cycles after Close and sees exactly LOCK_WINDOW edges from a divider in phase.
  logic [1:0] run_delay;
  logic       counting, active;

  assign counting = run && !mask;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      run_delay <= '0;
    else
      run_delay <= counting ? {run_delay[0], 1'b1} : 2'b00;
  end

  assign active = counting && run_delay[1];

  // WINDOWS AND RUNNING DIFFERENCE
  logic [CYCLE_WIDTH-1:0]   cycle;
  logic [COUNT_WIDTH-1:0]   count, window_count;
  logic signed [COUNT_WIDTH+1:0] window_error, drift_next;
  logic signed [1:0]        drift;           // D less its value at lock, within -1..1
  logic [CLEAN_WIDTH-1:0]   clean_windows;
  logic                     window_end;

  assign window_end   = cycle == CYCLE_WIDTH'(LOCK_WINDOW - 1);
  assign window_count = count + COUNT_WIDTH'(step);
  assign window_error = $signed({2'b00, window_count}) - (COUNT_WIDTH+2)'(LOCK_WINDOW);
  assign drift_next   = window_error + (COUNT_WIDTH+2)'(drift);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      cycle         <= '0;
      count         <= '0;
      drift         <= '0;
      clean_windows <= '0;
      locked        <= 1'b0;
      lost          <= 1'b0;
    end else if (!run || restart) begin
      cycle         <= '0;
      count         <= '0;
      drift         <= '0;
      clean_windows <= '0;
      locked        <= 1'b0;
      lost          <= 1'b0;
    end else if (drop) begin
      cycle         <= '0;
      count         <= '0;
      drift         <= '0;
      clean_windows <= '0;
      locked        <= 1'b0;
      lost          <= 1'b1;
    end else if (!active) begin
      // Masked or in the two cycles after a close. A close from calibration finds locked
      // already clear, and a close from a droop keeps it.
      cycle         <= '0;
      count         <= '0;
      drift         <= '0;
      clean_windows <= '0;
      lost          <= 1'b0;
    end else begin
      lost  <= 1'b0;
      cycle <= window_end ? '0 : cycle + 1'b1;
      count <= window_end ? '0 : window_count;

      if (window_end) begin
        if (!locked) begin
          if (window_error != 0)
            clean_windows <= '0;
          else if (clean_windows == CLEAN_WIDTH'(LOCK_SET_WINDOWS - 1)) begin
            clean_windows <= '0;
            drift         <= '0;
            locked        <= 1'b1;
          end else
            clean_windows <= clean_windows + 1'b1;
        end else if (drift_next >= 2 || drift_next <= -2) begin
          drift  <= '0;
          locked <= 1'b0;
          lost   <= 1'b1;
        end else
          drift <= 2'(drift_next);
      end
    end
  end

  // GRAY CODE
  function automatic logic [3:0] binary_to_gray(input logic [3:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [3:0] gray_to_binary(input logic [3:0] value);
    logic [3:0] result;
    result[3] = value[3];
    for (int i = 2; i >= 0; i--)
      result[i] = result[i+1] ^ value[i];
    return result;
  endfunction

endmodule
