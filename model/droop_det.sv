// Droop detector, UP sampled t_late after each reference edge.
`timescale 1s / 1fs

module droop_det
  import analog_params::*;
(
  input  logic ref_clk,
  input  logic up,
  input  real  supply,
  output logic late
);

  // A file without the supply keys has no t_late, so late stays low. The droop cases stop on
  // such a file rather than run with the detector missing.
  initial late = 1'b0;

  always @(posedge ref_clk)
    if (supply_loaded) begin
      #(t_late_at(supply));
      late = up;
    end

endmodule
