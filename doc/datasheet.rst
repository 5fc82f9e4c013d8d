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

Control logic
-------------

The control logic ``pll_ctrl`` (``rtl/``) runs on the reference clock. Its lock detector
counts the divided clock in a small counter of its own. Reset is asynchronous, with a
synchronous release.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Access
     - Bits
   * - 0
     - CHANNEL
     - read, write
     - [3:0] channel c, f = 2.5 + 0.25c GHz and N = 10 + c. A write of 0 to 10 starts a
       calibration. A larger value sets channel_error and leaves the channel in use.
   * - 1
     - CONTROL
     - read, write
     - [0] relock_en, [1] band_force, [2] icp_force
   * - 2
     - STATUS
     - read, write 1 to clear
     - [0] locked, [1] cal_fail, [2] lock_lost (sticky), [3] calibrating, [4]
       channel_error (sticky)
   * - 3
     - BAND
     - read
     - band in use
   * - 4
     - ICP
     - read
     - pump code in use
   * - 5
     - BAND_FORCE
     - read, write
     - band used in place of the search while band_force is set (the trim still runs)
   * - 6
     - ICP_FORCE
     - read, write
     - pump code used in place of the trim's while icp_force is set

Read data appears one cycle after reg_sel. After reset the logic enables the bias
generator, waits 12 cycles, enables the ring, waits 4 cycles and calibrates channel 0, or
the channel written meanwhile. Each calibration runs the steps below with the loop open,
and a write during a calibration starts it again.

.. list-table::
   :header-rows: 1

   * - Step
     - Action
     - Reference cycles
   * - Hold
     - cp_en low, cal high, divider and PFD held, vctrl held at the middle tap
     - 14
   * - Band search
     - five binary steps from the top bit, then one count of the other neighbour; each
       count is 16 cycles of fvco/2 after 2 cycles of settling, and the band whose count
       lies nearest 8N is kept
     - about 120
   * - Gain trim
     - 64-cycle counts at the low tap and at the high tap, 14 cycles of settling each
     - about 160
   * - Pump code
     - icp = 175 N / (count difference) - 9 by a 12-cycle divide, while vctrl returns to
       the middle tap
     - 14
   * - Close
     - divider released on a reference edge, hold and cal low, cp_en high
     - 1

A calibration takes 300 cycles (1.2 µs) from the write to Close. Each settling time comes
from a slow-corner figure of the blocks: the hold switches settle C1 to 1 mV of a tap in
50 ns at ss, and the bias generator starts in 30 ns. cal_fail is set, and the loop stays
open with vctrl at the middle tap, only if band 0's high-tap count is below the target,
band 31's low-tap count is above it, or the count difference is under 2.8 N, which is a
band that does not tune.

The lock detector starts two cycles after Close. It counts divided-clock edges over
windows of 32 reference cycles and carries the running difference from one window to the
next. Lock is set after 8 windows in a row with no change of that difference (256 cycles),
which is longer than the 200 cycles between slips at a lasting 0.5% error. Once locked, a
running difference of two clears locked and sets lock_lost, and with relock_en the
channel is calibrated again. The divided-clock count is sampled on the falling reference
edge, because a locked divider's edges sit on the rising one.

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
       three equalizer pairs on vctrl each behind a series resistor, cross-coupled pair,
       en parks the ring in a differential state, two-segment 5-bit capacitor bank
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

Loop
----

The loop is an integer-N charge-pump loop with a second-order passive filter. The ring
gain at the 5.0 GHz lock point is positive, so UP raises vctrl. The filter was refitted to
the measured ring gain for a 10 MHz crossover at 50 µA with C1/C2 = 20. Unless a run is
named, the figures in this datasheet come from benches blocks and loop of the signoff run
that the README names (commit 9e36f6c, schematic), and ``doc/figures.md`` lists them all.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - R, C1, C2
     - 5.36 kΩ, 13.6 pF, 0.68 pF, ideal, times rscale and cscale
   * - Pump current
     - Iref (code + 9) / 5, 18 to 80 µA, 50 µA at code 16
   * - Ring gain at 5.0 GHz
     - 4.9 GHz/V at tt (band 7), 5.5 to 6.7 GHz/V at ss (bands 0 and 1), 4.1 GHz/V at ff
       (band 17), from the ring bench
   * - PFD reset pulse
     - 48 ps at tt, 66 ps at ss, 36 ps at ff, with no dead zone

The closed-loop run in bench ``loop`` picks the band whose middle-tap frequency lies nearest
5.0 GHz and the vctrl that gives 5.0 GHz on that band's curve, from short ring runs. It then
runs the whole core free with the pump off to correct the preset, because the ring bench
loads the ring with the buffer's input stage alone, and runs it free once more at the
corrected preset to find the first divider edge after release. The pump code is set for a
10 MHz crossover from the measured ring gain. The run starts from a supply ramp with the two
filter nodes preset, releases the divider at 10 ns with the first reference edge 100 ps
ahead of the first divider edge, and lasts 250 ns. The lock figures are taken over
the last 20 reference cycles.

Run time of the transistor loop
-------------------------------

A 5 ns slice of the whole deck was timed at each corner by ``make slice``, on this 8-core
machine while other benches ran. Every corner is well under the 30 minutes that would call
for the specification's two-run scheme, so each corner keeps the whole transistor run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Steps in 5 ns
     - CPU time of the slice
     - Extrapolated to 250 ns
   * - tt
     - 1270
     - 18.8 s
     - 15.7 min
   * - ss
     - 1270
     - 18.7 s
     - 15.6 min
   * - ff
     - 1270
     - 22.0 s
     - 18.3 min

In the CI run that made the README's table, the 250 ns lock runs took 18.4 minutes at tt
and 17.7 minutes at ss on a 4 ps limit, with the other corners and benches running beside
them. At ff a free-running run stalled at 4 ps, so that corner ran at 2 ps and its lock run
took 31.5 minutes, just over the 30 minutes after which the specification's two runs would
serve. That corner stands in the pending list.

The step limit is 4 ps, 50 steps a cycle at 5.0 GHz, and ngspice takes shorter steps at the
edges as it needs. A deck that aborts on a timestep at 4 ps is run again at 2 ps, which
doubles its steps, and bench loop prints the limit that served as step_limit_ps. The whole core holds 845 transistors, of which the divider and the
calibration counter take 430.

Results
-------

The table of every row of the specification, at each corner, is in the README, and every
figure that the benches print is in ``doc/figures.md``. Both are generated by
``scripts/results_table.py`` from the signoff run named at their head. The lock transient
in ``doc/plots/`` is bench loop's run at tt in that same signoff run, drawn by
``scripts/plots.py --loop-folder``. The tuning curves are ``scripts/plots.py`` at tt, from
five bands of the ring bench.

.. image:: plots/lock_tt.png

.. image:: plots/tuning_tt.png

Power at 5.0 GHz is the whole core's supply current over the last 20 reference cycles of
the locked transistor run. It is far under the plan's budget because the ring draws
0.18 mW, and the jitter estimate may call for a stronger ring. The control logic's power is
not included, since the logic is not built yet. The reference is taken as noiseless.

Known misses
------------

These are misses of the plan's own budgets, not of the specification's rows. Each stands in
``signoff/pending``.

- The ring's local gain departs from the chord between the outer taps by 11.5% at tt,
  11.0% at ss and 18.7% at ff near the middle tap, against 10%.
- The PFD's reset pulse is 66 ps at ss and 36 ps at ff, outside 40 to 60 ps.
- The prescaler runs free through the divider's reset, so the first divider edge comes
  18.3 to 20.1 ring cycles after release at N = 20, not exactly N.
- With the refitted C1 the hold settles to the tap in 38 ns at tt and 50 ns at ss, longer
  than the 32 ns of the Hold step.
- The bias generator draws 0.41 mW at tt, mostly in the vset string, which must settle C1.
