// Charge pump, UP and DN currents over vctrl scaled by the pump code.
`timescale 1s / 1fs

module charge_pump
  import analog_params::*;
(
  input  logic       up,
  input  logic       dn,
  input  logic       en,
  input  logic       bias_en,
  input  logic [4:0] icp,
  input  real        vctrl,
  input  real        supply,
  output real        current   // into vctrl
);

  always @* begin
    current = 0.0;
    if (en === 1'b1 && bias_en === 1'b1)
      current = pump_leak_a
              + (up === 1'b1 ? pump_at(0, icp, vctrl, supply) : 0.0)
              - (dn === 1'b1 ? pump_at(1, icp, vctrl, supply) : 0.0);
  end

endmodule
