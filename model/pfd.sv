// Tri-state phase-frequency detector.
`timescale 1s / 1fs

module pfd
  import analog_params::*;
(
  input  logic ref_clk,
  input  logic div_clk,
  input  logic rst,
  input  real  supply,
  output logic up,
  output logic dn
);

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  // SET
  // rst is taken at the clock edge, so the edge at which the divider is released sets nothing.
  always @(posedge ref_clk)
    if (rst === 1'b0) begin
      #(pfd_delay_at(0, supply));
      if (rst === 1'b0) up = 1'b1;
    end

  always @(posedge div_clk)
    if (rst === 1'b0) begin
      #(pfd_delay_at(1, supply));
      if (rst === 1'b0) dn = 1'b1;
    end

  // RESET
  always @(posedge up or posedge dn)
    if (up && dn) begin
      #(pfd_delay_at(2, supply));
      up = 1'b0;
      dn = 1'b0;
    end

  always @(posedge rst) begin
    up = 1'b0;
    dn = 1'b0;
  end

endmodule
