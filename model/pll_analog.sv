// Analog part of the PLL around the control logic, as real-number blocks.
`timescale 1s / 1fs

module pll_analog
  import analog_params::*;
(
  input  logic       ref_clk,
  output logic       clk_out,
  output logic       div_clk,
  input  logic [4:0] band,
  input  logic [4:0] icp,
  input  logic [3:0] p,
  input  logic       s,
  input  logic       hold,
  input  logic [1:0] sel,
  input  logic       cal,
  input  logic       div_rst,
  input  logic       cp_en,
  input  logic       cnt_en,
  input  logic       cnt_clr,
  input  logic       bias_en,
  input  logic       ring_en,
  output logic [9:0] cnt,
  input  logic       first_late,   // divider's first edge at the late end of its spread
  input  real        supply,       // V
  output logic       late,
  output real        vctrl,
  output real        phase         // ring cycles at the last ring edge
);

  string path;

  initial begin
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "no parameter file, +params=FILE is required");
    load(path);
  end

  // OSCILLATOR AND BUFFER
  logic ring, sample, sampled;
  real  frequency, edge_time, zero, current;
  logic up, dn;

  ring_vco ring_vco (
    .en       (ring_en),
    .bias_en  (bias_en),
    .band     (band),
    .vctrl    (vctrl),
    .supply   (supply),
    .sampled  (sampled),
    .sample   (sample),
    .ring     (ring),
    .clk_out  (clk_out),
    .frequency(frequency),
    .phase    (phase),
    .edge_time(edge_time)
  );

  // DIVIDER CHAIN
  divider divider (
    .ring      (ring),
    .frequency (frequency),
    .phase     (phase),
    .edge_time (edge_time),
    .rst       (div_rst),
    .p         (p),
    .s         (s),
    .first_late(first_late),
    .div_clk   (div_clk)
  );

  cal_counter cal_counter (
    .ring(ring),
    .cal (cal),
    .en  (cnt_en),
    .clr (cnt_clr),
    .cnt (cnt)
  );

  // PHASE DETECTOR, PUMP, FILTER
  pfd pfd (
    .ref_clk(ref_clk),
    .div_clk(div_clk),
    .rst    (div_rst),
    .supply (supply),
    .up     (up),
    .dn     (dn)
  );

  droop_det droop_det (
    .ref_clk(ref_clk),
    .up     (up),
    .supply (supply),
    .late   (late)
  );

  charge_pump charge_pump (
    .up     (up),
    .dn     (dn),
    .en     (cp_en),
    .bias_en(bias_en),
    .icp    (icp),
    .vctrl  (vctrl),
    .supply (supply),
    .current(current)
  );

  loop_filter loop_filter (
    .current(current),
    .hold   (hold),
    .sel    (sel),
    .sample (sample),
    .supply (supply),
    .sampled(sampled),
    .vctrl  (vctrl),
    .zero   (zero)
  );

  // PUMP COMPLIANCE
  // One failure is counted for every excursion of a closed loop outside the compliance range.
  logic outside;

  initial outside = 1'b0;

  always @(vctrl or cp_en or hold or supply) begin
    if (loaded && cp_en === 1'b1 && hold === 1'b0
        && (vctrl < compliance_at(0, supply) || vctrl > compliance_at(1, supply))) begin
      if (!outside)
        fail($sformatf("vctrl %.4f V outside the pump compliance %.4f to %.4f V",
                       vctrl, compliance_at(0, supply), compliance_at(1, supply)));
      outside = 1'b1;
    end else
      outside = 1'b0;
  end

endmodule
