// Prescaler and P/S counters, counted on the ring phase.
`timescale 1s / 1fs

module divider
  import analog_params::*;
(
  input  logic       ring,
  input  real        frequency,
  input  real        phase,
  input  real        edge_time,
  input  logic       rst,
  input  logic [3:0] p,
  input  logic       s,
  input  logic       first_late,   // first edge at the late end of the measured spread
  output logic       div_clk
);

  real ratio;
  real next_edge;     // ring phase of the next output edge, cycles
  real rise_edge;     // ring phase of the last rising edge, cycles

  initial div_clk = 1'b0;

  // DIVIDE BY N = 2P + S
  // The first rising edge comes divider_first_cycles * N/20 ring cycles after release and
  // every later one N cycles after the last, with the falling edge half way. An edge inside
  // the half period just begun is placed by that half period's frequency, one buffer delay late.
  always begin : count
    wait (rst === 1'b0);
    ratio = 2 * p + s;
    next_edge = phase + frequency * ($realtime - edge_time)
              + divider_first_cycles[first_late === 1'b1] * ratio / FIRST_EDGE_RATIO;
    forever begin
      @(ring);
      while (next_edge < phase + 0.5) begin
        #(edge_time + (next_edge - phase) / frequency + buffer_delay_s - $realtime);
        div_clk = !div_clk;
        if (div_clk) begin
          rise_edge = next_edge;
          next_edge = rise_edge + 0.5 * ratio;
        end else
          next_edge = rise_edge + ratio;
      end
    end
  end

  always @(posedge rst) begin
    disable count;
    div_clk = 1'b0;
  end

endmodule
