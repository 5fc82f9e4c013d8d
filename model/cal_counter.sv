// Calibration counter on the prescaler output, 10 bits, wrapping.
`timescale 1s / 1fs

module cal_counter
  import analog_params::*;
(
  input  logic       ring,
  input  logic       cal,
  input  logic       en,
  input  logic       clr,
  output logic [9:0] cnt
);

  localparam int COUNT_MAX = 1023;

  logic prescaled;
  int   total;     // edges since the last clear, unwrapped

  initial begin
    prescaled = 1'b0;
    total     = 0;
    cnt       = '0;
  end

  // PRESCALER
  // Outside cal the prescaler follows the divider's modulus, which the divider model carries
  // on the ring phase, so the counter sees the divide-by-2 clock only.
  always @(posedge ring)
    if (cal === 1'b1)
      prescaled = !prescaled;

  // COUNTER
  always @(posedge prescaled or posedge clr)
    if (clr === 1'b1) begin
      total = 0;
      cnt   = '0;
    end else if (en === 1'b1) begin
      total++;
      if (total == COUNT_MAX + 1)
        fail($sformatf("calibration count passed %0d and wrapped", COUNT_MAX));
      cnt = 10'(total);
    end

endmodule
