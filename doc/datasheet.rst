Cacora clock PLL datasheet
==========================

Cacora multiplies a 250 MHz reference by N = 10 to 20 and clocks one tile at 2.5 to
5.0 GHz in 250 MHz channels. It is a pre-layout design on the ASAP7 predictive FinFET
models, supplied at 0.7 V ±5% over -40 to 125 °C. The oscillator is a four-stage
differential ring with negative-skewed pull-ups, tuned finely by NMOS equalizers across
each output pair and coarsely by a 5-bit bank of switched capacitors.

Pins
----

The analog core is ``pll_core`` in ``circuits/pll_core.sp``. The control pins are driven
by the control logic at the reference rate, which is not built yet, so the loop bench
drives them as static levels through 1 kΩ.

.. list-table::
   :header-rows: 1

   * - Pin
     - Dir
     - Meaning
   * - vdd, vss
     - supply
     - 0.7 V core supply
   * - ref_clk
     - in
     - 250 MHz reference
   * - clk_out
     - out
     - tile clock root, 10 fF load in the benches
   * - div_clk
     - out
     - divided clock, fvco/N
   * - band4..band0
     - in
     - ring band, band 0 fastest
   * - icp4..icp0
     - in
     - pump code, Icp = Iref (code + 9) / 5 with Iref = 10 µA
   * - p3..p0, s
     - in
     - divider setting, N = 2p + s
   * - hold, sel1, sel0
     - in
     - hold ties vctrl and the filter's zero node to the vset tap that sel picks
       (00 vdd/3, 01 vdd/2, 10 2vdd/3)
   * - cal
     - in
     - prescaler held at divide-by-2 for counting
   * - div_rst
     - in
     - holds the divider and clears the PFD
   * - cp_en, cnt_en, cnt_clr, bias_en, ring_en
     - in
     - enables
   * - cnt9..cnt0
     - out
     - calibration count of fvco/2 edges

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Design
   * - Ring VCO
     - ring_vco.sp
     - four differential stages, PMOS pull-up from stage i-2, NMOS from stage i-1,
       equalizers on vctrl, cross-coupled start-up pair, 5-bit capacitor bands
   * - Output buffer
     - cml2cmos.sp
     - NMOS pair, AC-coupled into self-biased inverters, clk_out and clk_div
   * - Prescaler
     - prescaler23.sp
     - ratioed-latch 2/3 stage, cal forces divide-by-2
   * - Divider counters
     - divider.sp
     - pulse-swallow P counter and swallow bit
   * - Cal counter
     - cal_counter.sp
     - 10-bit ripple counter on the prescaler output
   * - PFD
     - pfd.sp
     - tri-state, two TSPC flops, delayed reset, reset input from div_rst
   * - Charge pump
     - charge_pump.sp
     - cascode sources, replica-biased mirror, 5-bit current code
   * - Loop filter
     - loop_filter.sp
     - R in series with C1, C2 across, hold switches on both nodes
   * - Bias generator
     - bias_gen.sp
     - Iref = Vref/R, tail bias, start-up branch, vset taps
