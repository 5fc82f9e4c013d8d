// Ring oscillator and output buffer, tuned by band and vctrl.
`timescale 1s / 1fs

module ring_vco
  import analog_params::*;
(
  input  logic       en,
  input  logic       bias_en,
  input  logic [4:0] band,
  input  real        vctrl,
  input  real        supply,      // V
  input  logic       sampled,     // follows sample once vctrl is current
  output logic       sample,      // toggled at every edge to step the filter
  output logic       ring,
  output logic       clk_out,
  output real        frequency,   // Hz over the half period in progress
  output real        phase,       // cycles at the last edge
  output real        edge_time    // s
);

  localparam real RESOLUTION_S = 1e-15;  // simulator precision, so every half period lies on the time grid

  real half;

  function automatic real phase_at(input real t);
    return phase + frequency * (t - edge_time);
  endfunction

  initial begin
    ring      = 1'b0;
    clk_out   = 1'b0;
    sample    = 1'b0;
    frequency = 0.0;
    phase     = 0.0;
    edge_time = 0.0;
  end

  // HALF PERIODS
  // Each half period runs at the frequency of vctrl and the supply at its first edge, rounded
  // to the time grid.
  // The ring output toggles only after the filter has stepped to the edge, so every block
  // that follows it sees the phase and frequency of the new half period.
  bit moving;

  always begin : oscillate
    wait (en === 1'b1);
    edge_time = $realtime;
    moving = 1'b0;
    forever begin
      sample = !sample;
      wait (sampled === sample);
      frequency = ring_frequency_at(band, vctrl, supply);
      half = RESOLUTION_S * $floor(0.5 / (frequency * RESOLUTION_S) + 0.5);
      frequency = 0.5 / half;
      if (moving)
        ring = !ring;
      moving = 1'b1;

      #(half);
      phase = phase + 0.5;
      edge_time = $realtime;
    end
  end

  // STOP
  always @(negedge en) begin
    disable oscillate;
    phase = phase_at($realtime);
    edge_time = $realtime;
    frequency = 0.0;
  end

  // BUFFER
  always @(ring)
    if (bias_en === 1'b1)
      clk_out <= #(buffer_delay_s) ring;

endmodule
