// Loop filter with its hold switches, solved exactly between events.
`timescale 1s / 1fs

module loop_filter
  import analog_params::*;
(
  input  real        current,   // pump current into vctrl
  input  logic       hold,
  input  logic [1:0] sel,
  input  logic       sample,    // every change steps the filter to the present
  input  real        supply,
  output logic       sampled,
  output real        vctrl,
  output real        zero       // node between R and C1
);

  real step_time;
  real applied_current;
  logic applied_hold;
  real applied_tap;
  real applied_supply;

  initial begin
    vctrl           = 0.0;
    zero            = 0.0;
    sampled         = 1'b0;
    step_time       = 0.0;
    applied_current = 0.0;
    applied_hold    = 1'b0;
    applied_tap     = 0.0;
    applied_supply  = 0.0;
  end

  // STEP TO THE PRESENT
  // Between events the pump current is constant. The total charge Q = C2 v + C1 z grows by
  // I t, and the difference d = v - z relaxes to I tau / C2 with tau = R C1 C2 / (C1 + C2).
  // The hold switches are far stronger than the pump, so the pump is left out while they are on.
  task automatic step_to(input real t);
    real elapsed, c1, c2, tau, charge, difference, settled, decay;
    elapsed = t - step_time;
    // A step of no time changes nothing. Solving it anyway can move vctrl by a rounding error,
    // which changes the pump current and calls this step again at the same time.
    if (elapsed <= 0.0) return;
    c1 = filter_c1_f;
    c2 = filter_c2_f;

    if (applied_hold) begin
      decay = $exp(-elapsed / hold_tau_s);
      vctrl = applied_tap + (vctrl - applied_tap) * decay;
      zero  = applied_tap + (zero - applied_tap) * decay;
    end else begin
      tau        = filter_r_ohm * c1 * c2 / (c1 + c2);
      charge     = c2 * vctrl + c1 * zero + applied_current * elapsed;
      settled    = applied_current * tau / c2;
      difference = settled + (vctrl - zero - settled) * $exp(-elapsed / tau);
      vctrl = (charge + c1 * difference) / (c1 + c2);
      zero  = (charge - c2 * difference) / (c1 + c2);
    end
    step_time = t;
  endtask

  // SUPPLY STEP
  // C1s and C2s return to vdd, so a supply step dvdd moves z by C1s/(C1 + C1s) dvdd and v by
  // C2s/(C2 + C2s) dvdd before R1 moves any charge. The first supply seen is the start.
  task automatic follow_supply(input real next);
    if (applied_supply > 0.0 && next > 0.0) begin
      zero  = zero + filter_share[0] * (next - applied_supply);
      vctrl = vctrl + filter_share[1] * (next - applied_supply);
    end
    applied_supply = next;
  endtask

  // EVENTS
  always @(current or hold or sel or sample or supply) begin
    step_to($realtime);
    if (supply != applied_supply && supply > 0.0) begin
      check_supply(supply);
      follow_supply(supply);
    end
    applied_current = current;
    applied_hold    = hold === 1'b1;
    applied_tap     = tap_voltage_at(sel, supply);
    sampled         = sample;
  end

  // PRESET
  task automatic preset(input real v, input real z);
    step_time = $realtime;
    vctrl     = v;
    zero      = z;
  endtask

endmodule
