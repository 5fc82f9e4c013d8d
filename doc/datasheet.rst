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
by the control logic at the reference rate. The transistor loop bench has no logic acting
during its run, so it drives them as static levels through 1 kΩ.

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
   * - late
     - out
     - the droop detector, high while UP stays high past t_late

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
     - [0] relock_en, [1] band_force, [2] icp_force, [3] droop_en, all four clear after
       reset
   * - 2
     - STATUS
     - read, write 1 to clear
     - [0] locked, [1] cal_fail, [2] lock_lost (sticky), [3] calibrating, [4]
       channel_error (sticky), [5] droop (sticky, set at the first freeze of each droop
       event)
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
   * - 7
     - DROOP_COUNT
     - read, any write clears
     - [7:0] droop events since the last clear, saturating at 255. A chain of freezes
       counts as one event.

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
     - five binary steps from the top bit, then two counts of the other neighbour; each
       count is 16 cycles of fvco/2 after 2 cycles of settling, and the faster of the two
       bands around 8N is kept unless the slower one counts nearer by more than 2
     - about 140
   * - Gain trim
     - 64-cycle counts at the low tap and at the high tap, 14 cycles of settling each
     - about 160
   * - Pump code
     - icp = 174 N / (count difference) - 9 by a 12-cycle divide, while vctrl returns to
       the middle tap
     - 14
   * - Close
     - divider released on a reference edge, hold and cal low, cp_en high
     - 1

The constants 64, 174, 9 and 2 of these steps stand in one package, ``ctrl_calibration``
(``rtl/ctrl_calibration.sv``), as TRIM_WINDOW, TRIM_GAIN, ICP_OFFSET and BAND_TIE, and both
the logic and its benches read them from there. The faster band locks lower in vctrl, which
leaves room for a falling supply below the pump's upper compliance, which falls with it.

The search starts again, once, when the first count of the other neighbour reaches the
target by more than two counts, although the search had found that band below it, or when
the second count differs from the first by more than two. Both happen when a supply droop
inside the search reads some bands slow, which the droop detector cannot see, since it is
armed only in lock. A calibration takes about 320 cycles (1.28 µs) from the write to
Close, and one more search adds about 140. Each settling time comes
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

A calibration picks the band for the die temperature of that moment, and one band's fine
span does not cover the whole temperature range. At the typical corner the band that a
calibration at 25 °C picks for 5.0 GHz no longer reaches the channel at -40 °C, and the
loop loses lock. relock_en is clear after reset. Set it, so that a loss of lock calibrates
the channel again, or write the channel again after a large change of temperature. The
benches calibrate and lock at one temperature each, and none moves the temperature with
band and code held.

Droop tracking
~~~~~~~~~~~~~~

A tile's supply can droop by 10% within about 5 ns, and the ring, on the same supply,
slows with the tile's logic. With droop_en set in CONTROL, the loop lets the clock
stretch through the droop instead of pulling it back to its target while the supply is
low, and closes again without running fast to make up the lost phase. The pin ``late``
comes from the droop detector, a flop that samples UP at the reference edge delayed by a
chain of inverters. It reads high when UP has stayed high past that delay, which in lock
it does not. The pin ``droop`` is high from Freeze to Close, for the tile's power manager.

.. list-table::
   :header-rows: 1

   * - Step
     - Action
     - Reference cycles
   * - Freeze
     - late high on a reference edge while droop_en and locked are set and the loop is
       closed: vctrl held on C1 and C2, lock detector halted, droop high. A freeze that
       starts an event sets STATUS droop and adds one to DROOP_COUNT. cp_en is already
       low from the falling edge before, where late has settled.
     - 1
   * - Follow
     - cal and divider reset high one edge later, so the pump is off for a whole cycle
       before the prescaler changes mode. The ring runs on the held vctrl and the supply.
     - 1
   * - Count
     - windows of 8 cycles of fvco/2, read every 10 cycles, until two reads in a row lie
       within one count of 4N
     - 10 each
   * - Close
     - divider released on a reference edge, cal low, cp_en high, droop low. The lock
       detector starts a fresh window, locked stays set, and the quiet interval of 32
       cycles begins.
     - 1

The earliest close is on edge F + 21, where F is the edge of the freeze. If no close has
come by edge F + 250 (1 µs), the sequence ends as a loss of lock. Locked then clears and
lock_lost is set. With relock_en the channel is calibrated again, and without it the loop
closes unlocked on the held band and code. A calibration (a channel write or a relock) ends
a sequence in progress, and the detector is armed again only once locked is set, so the
pull-in after a calibration cannot freeze the loop. With droop_en clear the logic is the
one without droop tracking, cycle for cycle.

A close accepts a ring up to one count off 4N, which is 2.5% at N = 10. On a supply that
has settled 1 to 2.5% low, the pull-in after such a close lags past t_late again and the
loop freezes once more. A freeze on one of the 32 edges after a close therefore joins the
chain of that close. It is not a new event, and the 1 µs limit keeps counting from the
first freeze of the chain, through the gaps in which the loop is closed as well. The
chain ends in the same loss of lock as a single long droop, on edge F + 250 if the loop is
frozen then. If the limit passes in a gap, the next freeze of the chain ends it one edge
later, by edge F + 282 at the latest. A chain whose quiet interval runs out with no freeze
has ended with the loop locked, and the next freeze is a new event with a limit of its own.

The quiet interval is one lock-detector window. Each close restarts the divider in phase,
so the lag of the pull-in grows from zero at the rate of the ring's frequency error. In the
linear loop (zero at 2.2 MHz, pole at 46 MHz) it peaks 7 to 10 reference cycles after the
close for crossovers from 10 MHz down to 7 MHz. Late can first rise only while the lag
grows, so a freeze caused by the pull-in comes within about 11 cycles of the close, and the
interval leaves three times that. It still keeps apart droops whose close and next freeze
lie more than 128 ns apart. A longer interval, such as the 250 cycles of the limit, would
merge a load that steps every few hundred nanoseconds into one chain and end it in a loss
of lock that the loop did not need.

The directed droop bench
(``benches/pll_ctrl_droop_tb.sv``, run by ``tests/test_droop_logic.py``) drives late and the
count as a droop would and checks the sequence above in eleven cases:

- the freeze on the first edge that sees late
- no freeze with droop_en clear
- no freeze in the pull-in after a channel change
- the close after two counts within one of 4N
- counts 3% low until the 1 µs limit, with relock_en set and with it clear
- DROOP_COUNT's saturation at 255, each droop coming after the quiet interval of the
  one before
- a channel write during a droop
- a chain of freezes on counts 2% low at N = 10 (39 against 40), with each freeze three
  edges after the close and relock_en set
- two droops whose first close and second freeze lie 33 edges apart, each with 14 slow
  counts before its close
- a chain with each freeze 32 edges after the close and relock_en clear

All eleven passed in the pytest run of commit 0a296dc. In the first chain locked clears on
edge F + 250 after 11 freezes, and one calibration follows. The two droops count as two
events with no loss of lock, although the second closes 355 edges after the first freeze.
In the last chain locked clears on edge F + 266, one edge after its sixth freeze, and the
loop closes unlocked on the next edge. The bench does not run around the real-number model.

Droop detector and tracking
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector (``circuits/droop_det.sp``) is a TSPC flop of the PFD's kind that samples UP
at the reference edge delayed by t_late, a chain of eight pairs of INVx1-sized inverters
that each drive 2.5 fF beside their wire load. It is placed in ``pll_core`` on UP and
ref_clk, so the loop deck carries its load on UP. In lock UP falls no later than the PFD's
clock-to-UP delay and reset pulse after the reference edge, and later by the static phase
error and by the lag of a voltage-scaling ramp. Row ``droop_detect_margin`` takes the
least divider lag at which late reads high, in 5 ps steps, less 40 ps of static phase
error (the specification's limit) and 45 ps of ramp lag (the top of the plan's 25 to
45 ps). Bench droop steps the lag against a PFD loaded by the pump.

An eighth of C1 and of C2 returns to vdd (``circuits/loop_filter.sp``). With the pump off
the filter keeps its charge, so through a droop the held vctrl falls by an eighth of the
supply's fall, and the ring slows by a little more than its own supply sensitivity gives.
Row ``droop_tracking_ratio`` compares the ring's fall at 5.0 GHz, with vctrl held in that
way, with the speed fall of a chain of kit-sized FO4 inverters, both for a supply 10% below
the corner's. At a steady supply each pair acts as one capacitor, so the loop's rows do not
move. The resistor-capped ring slowed less than the chain and took half of C1 and C2 on
vdd; the ring behind PMOS-limited equalizers slows 1.02 (ss) to 1.38 (ff) times as much as
the chain on its own, so an eighth puts both ends near the middle of 1.0 to 1.5 (design note
on the filter's supply share).

.. list-table:: Bench droop at each corner in the ``.ci/run`` of commit 8a2295a
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - t_late at the corner's supply, ps
     - 327.4
     - 515.6
     - 207.8
   * - t_late 10% below it, ps
     - 397.6
     - 622.2
     - 249.0
   * - UP's fall with the edges aligned, ps
     - 81.2
     - 99.3
     - 72.0
   * - least lag that sets late, ps
     - 220.3
     - 374.4
     - 118.0
   * - ``droop_detect_margin`` (at least 20), ps
     - 135.3
     - 289.4
     - 33.0
   * - band and vctrl of 5.0 GHz
     - 8, 0.326 V
     - 2, 0.307 V
     - 17, 0.323 V
   * - ring's fall with vctrl held on the filter, %
     - 18.28
     - 16.10
     - 18.96
   * - FO4 chain's speed fall, %
     - 14.95
     - 15.00
     - 13.14
   * - ``droop_tracking_ratio`` (1.0 to 1.5)
     - 1.223
     - 1.073
     - 1.443

The detector's margin is least at ff and the corner's supply, and the tracking ratio sits
within 0.08 of its bounds at ss and 0.06 at ff. The resistor-capped ring alone, with vctrl
held at a fixed voltage, gave 0.989 at tt and 0.838 at ss, which the half share mended; the
ring behind PMOS-limited equalizers gave 1.57 at ff with the half share, which the eighth
mended (design note on the filter's droop share). The plan's t_late of 150 to 300 ps holds only at ff. A chain
whose delay tracks the logic spreads by three from ff at its supply to ss 10% below it,
with the passives' spread on the load, so a t_late long enough for 20 ps of margin at ff
is 622 ps at ss at the drooped supply. A longer t_late delays the freeze, which the
model's freeze-latency row will judge.

A second, long tap for the band hand-over in lock (``late_long``) was built and judged in
the ``.ci/run`` of commit ec867b4: an RC delay of two sections (31.5 kΩ times rscale and
10 fF times cscale) between slvt inverters, whose threshold lag of 445, 606 and 311 ps at
tt, ss and ff lay 168.6, 37.9 and 34.8 ps inside its bounds (the plan's 275 ps of pull-in
from one fine tap, and the lag that a 10% droop adds in one reference period with vctrl
held). In that run the lock run at ff stalled at every step limit with the tap and the
window comparators in the core, so the core and ``circuits/droop_det.sp`` went back to the
single tap, and the long tap waits for the hand-over (design notes on the long tap and on
the loop run stalled at ff).

Droop cases around the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same logic closed around the model, with the model's detector and its supply input
(section on the real-number model), gives the droop rows. Bench ``blocks`` runs the cases
at every corner after the model's channel sweep. Each case locks channel 10 (5.0 GHz) from
a cold start with droop_en set, unless it says otherwise:

- A droop of 10% in 5 ns that stays 100 ns and recovers in 20 ns, with its onset 0, 1/4,
  1/2 and 3/4 of a reference period after an edge, four droops on one lock. Each must
  freeze, keep lock, count one event and be back within 100 ppm before its watch of 2 µs
  after the supply's return ends.
- The same droop with droop_en clear, recorded and not judged.
- The voltage-scaling ramp at 70 mV in 4 µs: from the corner's supply down to 0.665 V, up
  to 0.735 V and back at tt, from 0.665 V up to 0.735 V and back at ss, and from 0.735 V
  down to 0.665 V and back at ff. It runs twice, from a cold calibration at each end of
  the divider's first-edge spread, as the channel sweep does, and every freeze or loss of
  lock of either run counts against ``ramp_freezes``.
- A write of channel 10 while locked on channel 0, with no freeze and no event in the
  pull-in.
- A supply step to 3% low that stays, with relock_en set. Lock must be lost 250 ± 2
  reference edges after the freeze, and one recalibration must lock again.
- A droop 30 and 90 reference cycles after a write of channel 10 from channel 0, inside the
  band search. The calibration must lock on the band that the band table predicts at the
  middle tap, as in the logic bench's lock checks.

A model assertion during a judged case counts as a failed check, and row ``droop_cases``
counts the failed checks. The freeze latency is the time from the onset to cp_en low, in
reference periods. The overclock is the largest shortfall of an output period below the
locked period (200 ps) from the onset to the end of the watch. The recovery is
the time from the supply's return to the end of the last reference cycle whose mean
frequency lies more than 100 ppm off. The ramp's lag is the largest move of a divider edge
from its mean offset before the ramp while the loop is closed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Freeze latency, worst onset (reference cycles)
     - 2.25
     - 2.75
     - 2.00
     - ≤ 3
   * - Freeze latency at onsets 0, 1/4, 1/2, 3/4
     - 1.50, 2.25, 2.00, 1.75
     - 2.50, 2.25, 2.00, 2.75
     - 1.50, 1.25, 2.00, 1.75
     - 
   * - Overclock (%)
     - 0.29
     - 0.32
     - 0.35
     - ≤ 1
   * - Recovery (µs)
     - 0.283
     - 0.249
     - 0.259
     - ≤ 1
   * - Ramp freezes and losses of lock
     - 0
     - 0
     - 0
     - ≤ 0
   * - Ramp's largest lag, first edge early / late (ps)
     - 58.5 / 58.6
     - 63.3 / 63.3
     - 142.0 / 141.8
     - 
   * - Ramp's lag from r/Ka, first edge early / late (ps)
     - 55.5 / 55.5
     - 61.0 / 61.0
     - 42.5 / 42.5
     - 
   * - Fastest ramp for 40 ps of lag, r/Ka at the lock point (mV/µs)
     - 12.6
     - 11.5
     - 16.5
     - 
   * - Band of the ramp's lock, first edge early / late
     - 9 / 9
     - 3 / 3
     - 17 / 17
     - 
   * - Ramp's vctrl range, first edge early / late (V)
     - 0.29–0.43 / 0.29–0.43
     - 0.26–0.35 / 0.26–0.35
     - 0.31–0.57 / 0.31–0.57
     - 
   * - Loss of lock after the 3% step (edges from the freeze)
     - 250
     - 250
     - 250
     - 
   * - Band after a droop in the search at 30 / 90 cycles (undisturbed)
     - 9 / 9 (9)
     - 3 / 3 (3)
     - 17 / 17 (17)
     - 
   * - t_late at 0.9 vdd / vdd (ps)
     - 398 / 327
     - 622 / 516
     - 249 / 208
     - 
   * - Failed checks (``droop_cases``)
     - 0
     - 0
     - 0
     - ≤ 0
   * - droop_en clear: overclock (%)
     - 17.4
     - 13.5
     - 18.6
     - 
   * - droop_en clear: recovery (µs)
     - 0.359
     - 0.471
     - 0.219
     - 
   * - droop_en clear: lock lost
     - no
     - yes
     - no
     - 

The droop figures come from bench ``blocks`` at tt, ss and ff in the ``.ci/run`` of commit
108e65f, and t_late is that of each run's supply table. With droop_en clear the loop pulls
the ring back during the droop and overshoots by 13 to 19% once the supply returns, and at
ss it loses lock.

The fastest ramp that keeps 40 ps of lag is computed as r/Ka from the fitted loop, not from
a sweep of ramps. For a supply ramp at a rate ṡ the pump must supply
C·ṡ·|(∂f/∂s)/Kvco + share| on average, where C = C1 + C2, ∂f/∂s is the ring's frequency
slope over 0.665 to 0.735 V at the lock point, Kvco and the pump current Icp are taken at
that point, and share is the filter's supply share (0.5 when these figures were made, an
eighth since). That is a lag of
C·ṡ·|(∂f/∂s)/Kvco + share|/(Icp·fref). At tt and ss the prediction lies within 6% of the
model's lag, and the fastest ramp is 12.6 mV/µs at tt and 11.5 mV/µs at ss, against the
17.5 mV/µs of the case. The plan expected 25 to 45 ps for a ring that tracks the supply one
for one. Our ring falls by 15% at a fixed vctrl in a 10% droop at tt, and the vctrl that the
filter carries with the supply adds to that, so the ramp lags 59 ps at tt and 63 ps at ss.
That is still far below the detector's t_late, and no ramp froze the loop at tt or ss.

At ff the prediction does not hold. Both cold calibrations of channel 10 choose band 17,
and the ramp down to 0.665 V drives vctrl from 0.31 to 0.57 V, far from the lock point where
r/Ka is taken, so the lag reaches 142 ps against the 42 ps that r/Ka predicts. No ramp
froze the loop. The ring falls by 16.5% at a fixed vctrl in a 10% droop at ff, so the ramp
needs most of one band's range below the pump's compliance. Before the search kept the
faster band at a tie, the calibration with the first edge late chose band 18, on which
vctrl would have had to reach 0.85 V, and the ramp counted 4 freezes and losses of lock
(design note on the voltage-scaling ramp at ff). The ramp rate at ff that keeps 40 ps is
therefore lower than r/Ka gives, and no sweep of rates has been run there.

The freeze latencies above are those of the logic that stops the pump on the falling edge
ahead of the freeze edge. Before that change the pump stopped on the freeze edge itself, and
at ss the latency was 3.25 reference periods for an onset 3/4 of a period after an edge,
against the three of ``droop_freeze_cycles``, because the detector's t_late of 516 to 622 ps
at ss sets late one edge later than the plan's budget assumed (design notes on the freeze
latency at ss and on the early stop).

A droop inside the band search reads the bands that it covers 15 to 20% slow, and the
detector cannot see it, because it is armed only in lock and the divider is held in reset
during the search. Before the search counted the other neighbour twice, both onsets closed
on band 8 in place of band 9 at tt, and the later one on band 2 in place of band 3 at ss. Now
the first count of the neighbour reaching the target, or a second count that moved, starts
the search again, and every onset closes on the undisturbed band (design note on the droop
in the band search).

Transistor droop run
~~~~~~~~~~~~~~~~~~~~

The droop deck (``benches/pll_droop_tb.sp``) is the lock deck with two changes. The supply
is the lock deck's ramp in series with a source that carries the droop alone, and every
control level, the reference's included, is its bit times that supply, as the tile's logic
would drive it. Up to the onset the run therefore repeats the lock run's history. It starts
from the lock run's preset and free-running correction at tt, channel 10 (N = 20). The
supply falls 10% in 5 ns from 2 ns after reference edge 20, 82 ns after the first edge,
stays at 0.63 V for 100 ns and recovers in 20 ns.

The logic is not co-simulated. The deck's control section pauses the run 50 ps after every
reference edge, which stands for the logic's clock-to-output delay, reads late and the ten
bits of the calibration counter there, and steps the control levels where the droop
sequence puts them on this run:

- cp_en low on the falling edge after which late reads high, from edge 16 on, and droop
  high on the next edge
- cal and div_rst high on the next edge
- cnt_en high over windows of 8 reference cycles, each read and cleared on the edge after
  it, one window every 10 cycles
- cp_en high and cal, div_rst and droop low on the second read in a row within one count
  of 4N = 80

Each action lands on the edge that the rules give, in a single run. Placing the actions
from the late and the counts of a first run in a second one would have cost two runs.
``scripts/measure.py`` checks the deck's freeze against late sampled on every edge and its
close against the reads that the deck printed, and stops with an error if either differs.
The run ends 50 reference edges after the close, or 100 edges after a freeze with no close,
in which case it prints no overclock.

The figures below are from ``make droop-run`` (``scripts/measure.py loop --corner tt
--droop only``) on commit 93c7726, whose benches, circuits and logic are those of commit
11dc039, run at the lowest priority beside the CI run of that commit. The locked period is
the mean over the last 4 reference cycles before the onset.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Freeze edge, counted from the onset (``droop_freeze_edge``)
     - 3, edge 23, with cp_en low on the falling edge before it
   * - Output period at the bottom, last 5 reference cycles before the supply rises
       (``droop_stretch_pct``)
     - +21.2%
   * - Close edge, counted from the freeze (``droop_close_edge``)
     - 51, 89 ns after the supply is back
   * - vctrl before the onset, held at the close, at the end of the run
     - 0.3563 V, 0.3600 V, 0.3564 V
   * - Largest shortfall of an output period below the locked one, from the onset on
       (``droop_tt_overclock``)
     - 0.53%
   * - Time from the supply's return to 100 ppm (``droop_recovery_ns``)
     - 241 ns
   * - Frequency error over the last 5 reference cycles of the run
     - 20 ppm

The shortest period, 198.97 ps, came 146 ns after the onset, while the loop was still frozen
after the supply was back. The held vctrl had come back 3.7 mV above its value before the
onset, from the pump's UP pulses in the cycles before the freeze, so the ring ran about 0.35%
fast there (4.78 GHz/V at the lock point). That kick is about a third of the 1% budget. The run made on commit 968093a, which stopped the
pump on the freeze edge itself, half a period later, held vctrl 3.8 mV high and gave 0.60%.
After the close no period was shorter than 199.13 ps (0.44%).

With droop_en clear the same droop takes the loop out of lock. The loop stays closed and
drives vctrl up to the 0.63 V rail without bringing the output back to 5.0 GHz, slips
cycles, and overshoots when the supply comes back, with periods 21.4% short
(``untracked_overclock_pct``), and it ends 24529 ppm off. The design note on the loop without
droop tracking describes the first such run.

.. image:: plots/droop_tt.png

The plot is ``scripts/plots.py --droop-folder`` on the run above. The droop run took
2333 s of CPU for 129692 steps at 4 ps, and the run with droop_en clear 1397 s. The lock run
at tt takes about 24 minutes for 250 ns (design note on CI over its time). Bench loop does
not make the droop run, and ``signoff/pll.toml`` has no row droop_tt_overclock. Made after
the lock run at tt (``measure.py loop --droop after``) it would add about 40 minutes to bench
loop at tt, whose lock run already ends near the end of the spec check. As a bench of its own
it would repeat the model's inputs and the free-running runs ahead of the same run. Either
would take CI well past its aim of 50 minutes.

Power
-----

The IP draws 1.33 mW at 5.0 GHz and tt, against the specification's 20 mW. The analog
core's figure is its whole supply current over the last 20 reference cycles of the locked
transistor run (bench ``loop``), and the control logic's is OpenSTA's power report on its
routed layout with the extracted parasitics (bench ``flow``), on the typical Liberty at
0.7 V and 25 °C with both clocks at 250 MHz and a default input activity of 0.1 toggles a
reference cycle. Both are from the ``.ci/run`` of commit 996baeb. The block figures come from
the block benches at 5.0 GHz in the same run, and their sum leaves out the PFD, the pump
and the calibration counter, which no block bench splits out.

.. list-table::
   :header-rows: 1

   * - Part
     - Power at tt (mW)
     - Source
   * - Analog core, locked at 5.0 GHz
     - 1.02
     - transistor loop run
   * - of which ring
     - 0.36
     - ring bench at 5.0 GHz
   * - of which output buffer
     - 0.19
     - buffer bench at 5.0 GHz
   * - of which bias generator
     - 0.41
     - bias bench
   * - of which divider counters
     - 0.02
     - divider bench at N = 20
   * - Control logic
     - 0.30
     - OpenROAD flow, routed
   * - Total
     - 1.33
     -

The bias generator takes the largest share, mostly in the vset string that must settle C1
(``bias-power`` in ``signoff/pending``).

Jitter
------

The jitter figure is an estimate from simulated sensitivities and device noise, because
ngspice has no periodic noise analysis and its devices are silent in transient. The
reference clock is taken as noiseless, and so are the divider, the PFD and the output
buffer. Bench ``blocks`` makes the estimate at every corner, at the band, pump code and
lock point that the model's calibration of channel 10 (5.0 GHz) picks at that corner, and
integrates the output phase noise from 10 kHz to 100 MHz. The noise benches need only that
calibration, so they run beside the model's channel sweep.

- Ring (``scripts/ring_noise.py``). The impulse sensitivity comes from 32 charge kicks of
  about 1.4% of the node's capacitance times its swing into out_p, spread over one cycle
  of one transient at 200 steps a cycle. The other seven stage outputs take out_p's
  sensitivity shifted by their delay, and the bench stops if a node's waveform departs
  from out_p's by more than 2% of the swing. The device noise comes from ``.noise`` at 32
  frozen points through one cycle, each with the eight stage outputs held at their
  transient voltages. The white part is the sensitivity-weighted sum of the node
  currents, which keeps the correlation of a device that reaches two nodes. The 1/f³
  part is summed over devices, each with its own cycle mean, and rests on BSIM-CMG's
  default flicker coefficients, since the kit's model cards carry none. Both parts are
  fitted with non-negative coefficients, and each must reach 0.1% of the spectrum somewhere
  in the band.
- Charge pump and bias generator (``scripts/pump_noise.py``). ``.noise`` of the pump fed
  by the bias generator, with vctrl held at the lock point, once with UP and DN both on
  and once with both off, split by device into pump and bias generator. In lock the pump
  conducts for the PFD's reset pulse, stretched by the worst seed's up-down mismatch, and
  the gate's Fourier weights fold the noise to baseband (white noise by the duty, flicker
  by its square). The stretched time counts the noise of UP and DN together, although
  only one side conducts through the stretch, so the pump's share is overstated.
- Loop filter. The resistor's thermal noise reaches vctrl through C2.
- Loop. Each source is folded through the linear loop with the model's Kvco and pump
  current at the lock point, the corner's filter, the half-period sample and the PFD's
  delay (``scripts/jitter.py``). The sources are taken as uncorrelated.

At -40 °C Newton accepted some of the ring's frozen points with the bench's copy of the
buffer input far beyond the rails, because BSIM-CMG returns no conductance there, and the
gate-current noise of that solution stopped the fit. The deck therefore sets a nodeset on
the buffer input and writes each operating point, and the script stops when a node lies
more than 0.1 V outside the rails (design note on the ring noise bench at -40 °C).

The figures below are from bench ``blocks`` in the ``.ci/run`` of commit 996baeb on a clean clone. In the ``.ci/run`` of commit 5a36966 the ring's noise bench took 184 to 207 s of CPU at each corner, and the pump's under 2 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Jitter, 10 kHz to 100 MHz (ps)
     - 2.01
     - 2.91
     - 1.42
     - ≤ 4 (stretch 3.5)
   * - Ring (ps)
     - 1.78
     - 2.65
     - 1.23
     - plan 2
   * - Charge pump (ps)
     - 0.62
     - 0.63
     - 0.56
     - 
   * - Bias generator (ps)
     - 0.19
     - 0.20
     - 0.17
     - 
   * - Filter resistor (ps)
     - 0.69
     - 0.99
     - 0.41
     - 
   * - Pump off, into vctrl (ps)
     - 0.009
     - 0.017
     - 0.003
     - 
   * - Free-running ring at 1 MHz (dBc/Hz)
     - -80.8
     - -78.0
     - -83.6
     - 
   * - Ring's 1/f³ corner (kHz)
     - 229
     - 111
     - 453
     - 
   * - Band, pump code
     - 6, 13
     - 0, 11
     - 16, 18
     - 
   * - Lock point (V)
     - 0.363
     - 0.352
     - 0.335
     - 
   * - Pump conducting (% of a period)
     - 1.27
     - 1.74
     - 0.97
     - 
   * - Pump noise on, at 1 MHz (pA/√Hz)
     - 7.2
     - 6.0
     - 10.8
     - 
   * - Ring power at 5.0 GHz (mW)
     - 0.36
     - 0.21
     - 0.65
     - 

The ring's share is under the plan's 2 ps at tt and ff and 2.65 ps at ss, and the
pump, bias generator and filter together give 0.95, 1.19 and 0.72 ps against the
plan's 1.5 ps. The ss figure rose from 2.64 ps when the model's pump took the bias
generator's reference, because the crossover at ss fell from about 12 to about 9.5 MHz
and the loop suppresses less of the ring's noise. The first-cut ring drew 0.18 mW and gave an estimate of 3.8 ps at ss, so
the ring was doubled for white noise (design note on the ring's phase noise). The
stretch row of 3.5 ps is printed and gates nothing.

The estimate leaves out the rise of the ring's node noise above the carrier and noise
folded from harmonics of the carrier above 10 GHz. The kick bench's numerical error is
about 3% of the sensitivity a kick, and kicks of two sizes agreed within it.

.. image:: plots/phase_noise_tt.png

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
       three equalizer pairs on vctrl (slvt, lvt, rvt) each behind a PMOS limiter with its
       gate at vss, cross-coupled pair,
       en parks the ring in a differential state, 0.80 fF fixed load and a two-segment
       5-bit capacitor bank on each output, sized for white phase noise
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
     - tri-state, two TSPC flops, reset timed by a resistor against a keeper, reset input
       from div_rst
   * - Charge pump
     - charge_pump.sp
     - cascode sources, replica-biased mirror, 5-bit current code
   * - Loop filter
     - loop_filter.sp
     - R in series with C1, C2 across, hold switches on both nodes
   * - Bias generator
     - bias_gen.sp
     - Iref = Vref/R, tail bias, start-up branch, vset taps

Ring bands
~~~~~~~~~~

Each ring output carries a fixed load of 0.80 fF, and the capacitor bank provides the slow
end of the range. Bit 4 switches in the top capacitor and widens bits 0 to 3 through a
second bank in series with their switches, so the steps above band 16 are about the same
share of the frequency as those below it. The weights run above binary, so that the
carries into bands 1, 2, 4, 8 and 16 are no larger than the other steps. They come from a
linear fit of 1/f over the 32 codes at tt and ff with 0.15 fF wire loads and at ss with
0.30 fF.

The fixed load is small because of the wire loads. Every output node carries 13 of them,
nine on the bottom nodes of the switched-off bank, and a bottom node's wire load reaches the
output in series with its capacitor, nearly in full. With the earlier fixed load of
3.5 fF, band 0 at ss reached only 4.93 GHz once every wire load was doubled (``make
wireload`` on commit 5a36966), so no band would hold channel 10 after layout. The fixed
load must leave band 0 far enough above 5.0 GHz at ss with doubled wire loads that band 1
holds 5.0 GHz there. Among the values that do with the resistor-capped equalizers, 1.12 fF
placed the ss lock point of 5.0 GHz in the middle of band 3 (design note on the ring with
doubled wire loads). The equalizers behind PMOS limiters give less speed at the top of the
window at ss, and with them and 1.12 fF band 0 held 5.0 GHz at ss with doubled wire loads.
The fixed load is now 0.80 fF, so band 0 reaches 5.99 GHz there and band 1 holds 5.0 GHz
(design note on the ring with doubled wire loads).

The figures below come from benches ``ring`` (0.15 fF) and ``bands`` (every wire load
doubled) at each corner in the ``.ci/run`` of commit 8a2295a on a clean clone (2026-12-25), whose ring is the one built.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt, 0.30 fF
     - ss, 0.30 fF
     - ff, 0.30 fF
   * - Lowest frequency in the window, band 31 (GHz)
     - 1.086
     - 0.615
     - 2.028
     - 1.080
     - 0.612
     - 2.016
   * - Highest frequency in the window, band 0 (GHz)
     - 11.16
     - 7.28
     - 17.23
     - 9.29
     - 5.99
     - 14.56
   * - Band that holds 5.0 GHz
     - 8
     - 2
     - 17
     - 7
     - 1
     - 17
   * - Band that holds 2.5 GHz
     - 19
     - 11
     - 28
     - 19
     - 10
     - 28
   * - Largest band step (%)
     - 9.92
     - 11.52
     - 9.63
     - 9.43
     - 9.61
     - 10.81

Both end channels sit in inner bands at every corner, at 0.15 fF and with doubled wire
loads. Bench ring judges the end channels, and bench bands band 0 at ss with doubled wire
loads, in rows of their own (section on the benches).

An earlier cut raised band 0 at ff from 13.36 to 16.82 GHz, which the band search can reach.
The buffer and divider benches therefore take their top rate from a ring probe at their own
corner, band 0 at the top of the window plus 5%, rounded up to 0.1 GHz, and the flow's
div_clk constraint follows the same top (section on the layout of the control logic).

Fine tuning
~~~~~~~~~~~

Three NMOS equalizer pairs (slvt, lvt and rvt, each 20 nm and two fins) tune the ring
between its differential outputs, each behind a PMOS limiter with its gate at vss (120, 80
and 20 nm, one fin). The limiter passes current from the high output and caps the pair's
conductance at a share of the ring's own drive, so every corner stays the same distance
below the conductance at which the ring's frequency peaks and then falls (about a quarter
of the ring's supply current in mS). No resistor sets the equalizer current, and at the
crossings of transistors against passives the curves take their corners' shape. The ring
deck reads each point on a settled ring, as one staircase a band after 20 expected periods
of run-in and two of settling a point (design notes on the equalizers behind PMOS limiters,
on the deck's settling window and on CI time).

Bench ring sweeps the bands that the search keeps for the eleven channels, and bands 0, 15
and 31, over 17 points from 0 to vdd and the trim's two taps, and reads the deck's gain
over 10 mV either side of each channel's lock point. It also moves the supply to 0.665 and
0.735 V, runs every band at the window comparators' thresholds (0.31 and 0.67 of vdd) and
the middle tap, and runs the bands that the search keeps there over 11 points between the
thresholds. The figures below come from bench ring in the ``.ci/run`` of commit 0c289b8 on
a clean clone (2026-12-26), whose ring is the one built.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Largest fall between neighbouring points, ``ring_fall`` (%, limit 0.1)
     - -0.0028
     - -0.0465
     - 0.0013
   * - Trim's gain against the local gain, ``trim_gain_error`` (%, limit 10)
     - 18.7
     - 14.5
     - 19.8
   * - Gain between the thresholds against its chord, ``window_gain_error`` (%, limit 10)
     - 27.6
     - 31.1
     - 40.9
   * - Span between the thresholds less the larger neighbouring step,
       ``window_span_margin`` (%, limit 6)
     - 11.3
     - 13.3
     - 7.5

Every band swept rises from vctrl = 0 to vdd at every corner (a negative fall is the least
rise). The gain misses both of its rows: the ring's gain swings by about ±20% within
60 mV, the sum of the three pairs' onsets, and the worst case between the thresholds lies
at the ends of the window, in band 0 near v_hi at tt and ss (0.434 V at 0.665 V) and in
band 31 near v_lo at ff (0.218 V at 0.665 V), where the onsets lie about 28 mV higher. Both
rows stand in ``signoff/pending`` with their attempts. Two redesigns of the equalizer drive
were run and not built. Ten limited pairs with onsets about 30 mV apart brought band 17 to
8.8% to 14.3% but left the fast bands at 23.8% to 39.2% and fell 2.26% at ff past the
ring's peak. Ten lvt pairs on device-shifted copies of vctrl met ``ring_fall`` in their
18th form and read 8.3% to 14.7% on four bands, with 12.8% of trim error at ss, 5.9% of
span margin at ff and 0.665 V, and the taps' noise about a fifth of the ring's (design
notes on the staggered onsets and on the shifted taps). Every band's span between the
thresholds covers its larger neighbouring step with 7.5% or more to spare, least in band 16
at ff and 0.665 V.

At a fixed vctrl the ring falls 18% to 19% at ff for a 10% droop, and on the drooped supply
band 17 at ff reaches only about 4.5 GHz at 0.5 V, so the voltage-scaling ramp from 0.735 to
0.665 V needs a faster band once the supply has fallen: ``ramp_freezes`` misses at ff (10
freezes and losses of lock, vctrl driven to 0.88 V in the model), and ``droop_cases`` at ss
and ff, where vctrl passes the pump's compliance. Both stand in ``signoff/pending`` until
the band hand-over in lock is built (design note on the equalizers behind PMOS limiters).

Window comparators
~~~~~~~~~~~~~~~~~~

Two continuous-time comparators (``circuits/vctrl_window.sp``) watch vctrl for the band
hand-over in lock. ``above`` rises while vctrl lies above v_hi = 0.67 vdd and ``below``
while it lies below v_lo = 0.31 vdd, so v_lo is 0.206 V at 0.665 V and v_hi 0.49 V at
0.735 V. The thresholds come from the block's own string of 3.6 MΩ times rscale, whose
ratio does not spread, and the fractions stand once, on the subcircuit line, where bench
window, bench ring and the tuning plot read them. ``above`` has an NMOS input pair and
``below`` a PMOS pair, 32 fins each with 32-fin mirrors, for an offset σ of 5.3 mV. vctrl
drives the mirror's diode side, so its drain barely moves and only its gate charge reaches
the filter. The bias is a unit current near 50 nA at tt from a 10 MΩ resistor, and en low
turns every branch off with both outputs low.

Bench window ramps vctrl at 5 mV/µs through the filter's series resistor onto C2, at both
ends of the supply, nominal and over 16 mismatch seeds. At a quarter of that slope no
threshold moved by more than 0.56 mV. Bench window alone on the circuits of commit e3937c8:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``window_threshold_error`` (mV, limit 25)
     - 16.9
     - 16.8
     - 16.8
   * - ``window_current`` (µA, limit 2)
     - 0.94
     - 0.79
     - 1.22
   * - Largest step on vctrl as an output toggles (µV)
     - 0.72
     - 0.24
     - 1.24

The deck can stop on a NaN device evaluation at a fast output edge, which no integration
setting cured, so the script tries eight step limits from 2 ns down before a case fails,
and the deck never switches en or ramps the supply with the block on (design note on the
window bench stopped at an output edge). The block is a leaf with its own bench and is not
placed in ``pll_core`` yet: placed there, enabled with ring_en, it ran through its start
alone but the whole core's lock run at ff stalled at every step limit (design note on the
loop run stalled at ff).

PFD reset
~~~~~~~~~

The overlap of UP and DN is set by a lag node, which an ideal resistor (Rdly, 2.3 kΩ times
rscale) charges against a long keeper (Nnkeep, sram, 12 fins at 300 nm) held on by the
sensed output. A nand of the two flop outputs releases the lag node, an inverter senses it,
and a nand with rst drives the clear devices. A chain of gates alone spreads by more than
60/40 between the corners, so no length of chain can hold the plan's 40 to 60 ps. While the
keeper is on, its gate-channel capacitance joins the sensed output to the lag node, and that
part of the delay spreads less over the corners than the gates. Its current stretches the
delay at the fast corners.

Note that a keeper stronger than the resistor at the sense threshold holds the reset off
for good, which left UP and DN both high at ff, -40 °C and rscale 1.2 in an earlier version.
A resistor below the keeper (Rkeep, 1.5 kΩ times rscale) bounds its current to a share of
Rdly's that follows rscale. ``scripts/pfd_trip.py`` forces the lag node in
``benches/pfd_trip_tb.sp`` at both ends of every range, with 3σ threshold offsets on the
stage's devices in the direction that holds the reset off. The least ratio of Rdly's current
to the pull-down current below the sense threshold is 2.44, at ff, 0.735 V, -40 °C and
rscale 1.2, against a required 2 (``scripts/pfd_trip.py`` on the cell of commit e54df2a, 2026-12-23, design note on the reset hang). The nand has two one-fin stacks in
opposite order, because a single stack made DN fall 2 ps early when UP led by 10 ps.

The figures below are from the PFD bench through ``scripts/bench_pump.py`` at each corner and
wire load, run on the cell of commit e54df2a on 2026-12-23, outside CI (design note on the
reset hang).

.. list-table::
   :header-rows: 1

   * - Corner
     - Wire load (fF)
     - Reset pulse (ps)
     - Charge gain
     - Charge offset (ps)
   * - tt
     - 0.15
     - 46.2
     - 1.044
     - 1.97
   * - ss
     - 0.15
     - 51.1
     - 1.072
     - 1.61
   * - ff
     - 0.15
     - 44.9
     - 1.031
     - 1.37
   * - tt
     - 0.30
     - 51.0
     - 1.047
     - 2.73
   * - ss
     - 0.30
     - 57.5
     - 1.085
     - 2.22
   * - ff
     - 0.30
     - 48.5
     - 1.031
     - 2.18

The dead zone stays below 0.6 ps at every corner. At the vertices of the ranges and with
the passives crossed against the process, the reset pulse lies between 42.4 ps (ff, 0.665 V,
-40 °C, fast passives) and 54.4 ps (ff, 0.735 V, -40 °C, slow passives), with 0.15 fF wire
loads. The PFD deck goes straight to gmin stepping, because a plain Newton start lost the
operating point at ss, 0.665 V and -40 °C (design note on the PFD's cold operating point).

Buffer and divider at the ring's top
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The buffer bench measures the duty cycle at the 2.5 GHz grid points below the ring's top
rate at its own corner, at that top rate and at 5.0 GHz, which gives power and delay. Its 16 mismatch
seeds run at the top rate, and the rate is printed as ``buffer_top_ghz``. The divider bench
checks N = 10 and N = 20 at the same top rate (row ``divide_top_rate``) and holds
divide-by-2 under cal at 1.2 times it.

On the ring before its fixed load was cut, the top rates were 9.2 GHz at tt, 6.0 GHz at ss
and 14.0 GHz at ff. The worst seed put clk_out at 51.42% and clk_div at 48.28%, both at ff.
With the rate set to 15.4 GHz at ff they were 51.56% and 48.05%, and the divider divided by
10 and 20 right, held divide-by-2 at 18.5 GHz and passed every prescaler step up to 20 GHz
(design note on the buffer's top rate). No device was resized. The re-centred ring's top at
ff lies above these rates.

Loop
----

The loop is an integer-N charge-pump loop with a second-order passive filter. The ring
gain at the 5.0 GHz lock point is positive, so UP raises vctrl. The filter was refitted to
the measured ring gain for a 10 MHz crossover at 50 µA with C1/C2 = 20. Unless a run or
design note is named, the figures in this datasheet come from the benches of the signoff run
that the README names (commit 089d194, schematic), and ``doc/figures.md`` lists them all.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - R, C1, C2
     - 5.36 kΩ, 13.6 pF, 0.68 pF, ideal, times rscale and cscale
   * - Pump current
     - Iref (code + 9) / 5, 18 to 80 µA, 50 µA at code 16 with Iref = 10 µA. Iref is
       vdd/2 over a resistor of the bias generator, 10.17 µA at tt, 8.13 µA at ss and
       13.30 µA at ff, so Icp R1 holds over rscale
   * - Ring gain at 5.0 GHz
     - 4.92 GHz/V at tt (band 9), 5.56 GHz/V at ss (band 3), 4.22 GHz/V at ff (band 18),
       from the ring bench (design note on the ring with doubled wire loads)
   * - PFD reset pulse
     - 44.9 to 51.1 ps at tt, ss and ff, with no dead zone (section on the blocks)

The closed-loop run in bench ``loop`` takes its band, pump code and vctrl preset from a
calibration of channel 10 that pll_ctrl runs in the model at the same corner. Bench loop
first measures what the model needs, all jobs at once: the bands that the search can reach
over the model's vctrl grid, the PFD, the nominal pump, the taps and hold, the divider's
first edge and the buffer's delay. A first sweep of every band at the middle of the window
finds the slowest band at or above 5.0 GHz, and the ring table then holds the bands that
the search sets on its way to that band and to each neighbour of it, with the neighbours
that it counts last. That is 7 to 9 bands of 32, with the same rows as the full table of
bench blocks. The model stops with the band's name if its search still selects a band that
the file leaves out, and the bench then adds that band, at most three times, and calibrates
again. It prints ``ring_bands_tabled`` and ``ring_bands_added``. At ff the calibration keeps
band 17, the faster of the two bands around 5.0 GHz, where the ring bench's nearest band is
18 (section on the control logic). It then runs the whole core free with the pump enabled
and no reference until the output lies within 20 ppm of 5.0 GHz, because the ring bench
loads the ring with the buffer's input stage alone. The first free run, at the model's
preset, has two more beside it at 1% and 2% lower frequency, since the core has run 0.4 to
1.9% faster than the ring bench at every corner, and each later run, up to five in all,
sits where the parabola through the three runs nearest 5.0 GHz predicts. The run that ends
the search gives the preset, the step limit and the first divider edge after release. The lock run starts from a
supply ramp with the two filter nodes and the bias divider preset, releases the divider
at 10 ns with the first reference edge 100 ps ahead of the first divider edge, and lasts
250 ns. The lock figures are taken over the last 20 reference cycles, and
``settle_margin_ns`` is the time from the phase error's last exit from 10% of its step to
the end of the run.

Real-number model
-----------------

The model (``model/``) is SystemVerilog with real numbers around the same ``pll_ctrl``.
Each block is a module of its own and follows its equation.

- The ring's frequency comes from the band-by-vctrl table through a cubic with spline
  tangents, limited so that every interval stays monotone, and its phase is integrated
  edge by edge. The table holds the rails, the window ends and steps of vdd/36 across the
  window, which include the taps (19 points at tt and ff, 17 at ss).
- The divider counts ring edges. Under cal the calibration counter counts fvco/2, and after
  div_rst the first divider edge comes at a measured number of ring cycles.
- The PFD has its measured delays and reset pulse.
- The pump's UP and DN currents follow the measured sweep over vctrl from 0 to vdd, scaled
  by the code and by the bias generator's reference over the reference that the pump bench
  mirrored. The pump table carries that reference (``iref_ua``), and a table without it
  fails.
- The filter's R, C1 and C2 are solved exactly between events, and the hold switches pull
  both nodes to the tap with the measured time constant.
- The supply is an input. The ring's frequency is its table's value times a supply ratio,
  which is tabled for the band that the channel sweep chose for channel 10 and its two
  neighbours, over five vctrl points across the control window, at 0.9, 0.95 and 1 times
  the corner's vdd and on up to the larger of 1.05 vdd and 0.735 V (four supplies at tt and
  ff, five at ss). A band outside the three takes the ratio of the nearest. Vref is a
  fraction of vdd, so the pump currents and the vset taps scale with the supply, and the
  pump's shape over vctrl is blended between its sweep at vdd and a second sweep at 0.9 vdd.
  The PFD's delays follow the line through its benches at vdd and at 0.9 vdd.
- The detector samples UP at t_late after each reference edge. t_late is the detector
  deck's clock delay with aligned edges at each supply of the table.
- A supply step moves the C1 node and vctrl by the share of their capacitors that returns
  to vdd (C1s and C2s, half of each).

The buffer's delay and the divider's first edge keep their values at the corner's vdd.
Bench ``blocks`` makes the supply table (``scripts/bench_supply.py``) after the model's
channel sweep, around the band that the sweep chose for channel 10, and writes the
parameter file again with the supply keys before the droop cases. Bench ``loop`` writes its
file without them, so its model runs at the corner's supply alone, and the droop cases stop
on a file that lacks them.

Every parameter is measured at the corner by the bench that runs the model, written into
its run folder by ``scripts/model_params.py``, and read at start. A missing, repeated or
garbled parameter stops the model with its name. Immediate assertions flag vctrl outside
the pump's compliance while the loop is closed, an unknown logic output after reset, a
calibration count outside the counter's range, and a write on a channel that calibrates
but does not settle within 2 µs.

Bench ``blocks`` runs the model's channel sweep at each corner: every channel from a cold
start, from channel 0 and from channel 10, each at both ends of the divider's measured
first-edge spread, and a forced calibration on the other neighbour band of every channel.
That is 77 calibrations, which took 52 to 56 s of CPU in Icarus at each corner. The crossover
and phase margin of every chosen and neighbour band come from the linear loop equations
with the model's local ring gain at its lock point, its pump current, the corner's filter
values, and the sampling lag ωc·T/2 with the PFD's delay.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Least crossover (bw_min_mhz)
     - 9.48
     - 9.07
     - 8.41
     - ≥ 7
   * - Largest crossover (bw_max_mhz)
     - 10.38
     - 10.24
     - 11.77
     - ≤ 14
   * - Least phase margin (pm_min_deg)
     - 57.8
     - 56.9
     - 56.5
     - ≥ 50
   * - Worst settling to 100 ppm (settle_us)
     - 1.56
     - 1.63
     - 1.47
     - ≤ 2
   * - Model assertions
     - 0
     - 0
     - 0
     -

These figures are from bench ``blocks`` in the ``.ci/run`` of commit 996baeb on a clean
clone, with the model's earlier ring curve of seven points a band. The trim constant 174 centres the corners' spread of crossover in the 7 to 14 MHz
window, with 20% to spare at the bottom and 16% at the top. Until the model's pump took
the bias generator's reference, its crossover tilted high at ss and low at ff, and the
constant of 196 left about 3% at each end (design notes on the least crossover at ff and
on the model pump's reference). The locked flag follows settling by about 0.7 µs, because it needs
8 clean windows.

After the sweep, bench blocks checks the model's ring gain against the ring deck
(``scripts/ring_gain.py``). The deck is run at every distinct band and lock point of the
sweep, at the lock point and 10 mV either side, and the worst difference of the model's
gain from that local gain is printed as ``ring_gain_error_pct``, with the channel, band and
vctrl where it lies. We aim for 3%, and no row judges it. The ring's local gain swings by
about 10% within 40 mV between the taps, and the seven points of the first model gave
5.51 GHz/V at the tt lock point where the ring deck gives 4.99 GHz/V. On the ring before its
fixed load was cut, bench loop calibrations on the present grid gave a worst difference of
1.9% at tt, 2.1% at ss and 1.9% at ff over 22 lock points each (design note on the model's
ring curve). On the present ring it is 2.23% at tt (bench blocks run alone on commit
e27772f), 3.93% at ss and 2.43% at ff (the corners' points of ``make crossings`` on commit
d933d25). The ss difference lies at channel 9, band 4, 0.388 V, and comes from the ring
deck itself: it reads four cycles inside the ring's start-up settling, 0.4% to 0.9% low,
and in steps of 0.13% wherever its window moves by a cycle, and through settled figures the
model's tangent there lies within 0.2% of the deck's gain. A staircase of vctrl in one
transient a band would fix the deck and is not made yet (design note on the ring deck's
settling window).

The logic bench (``benches/pll_ctrl_tb.sv``) closes pll_ctrl's loops around the model at
the typical corner's parameters, from ``tests/cases/model_tt.params``. That file was
written by ``scripts/model_params.py`` in bench blocks' run folder at tt, from
``scripts/measure.py blocks --corner tt`` run alone on commit e27772f, and the logic bench
(``scripts/logic_bench.py``) gave no failures on it in a run on the same tree. The
reset test (``benches/pll_ctrl_reset_tb.sv``) counts unknown output bits after reset and
after a reset during a calibration.

Bench loop compares the model's phase step with the transistor lock run at each corner
(row ``model_agreement``). The lock run starts with the bias generator settled, as in the
product. The model's step starts at the core's vctrl at the transistor run's first reference
edge (``step_vctrl0_v``), and the band's curve is scaled to pass the transistors' first
frequency there, so the model's loop runs on the ring's gain at the core's own lock point.
Both responses are taken less their mean over the last 20 cycles, and the figure is the
worst of three terms:

- the difference of the peaks, as a share of the transistors' peak
- the difference of the first time at which each response reaches its final value,
  interpolated between the cycles either side, as a share of the transistors' time
- the largest difference between the two responses cycle by cycle, as a share of the step

Time to peak and settling time are printed beside them and are not judged. A response that
still lies outside 10% of the step over its last 20 cycles fails, as does one that never
reaches its final value. The earlier figure, the worst of peak, time to peak and settling
time, jumped with the sampling of a flat peak and with an overshoot near the 10% band. In
the ``.ci/run`` of commit 996baeb it read 14.1% at tt, 112.3% at ss and 10.9% at ff, and at
ss both overshoots lay within 1.6 ps of the band.

The present comparison was evaluated on the saved lock runs of bench loop on the circuits of
commit c9b51c2, with the model side alone (design note on the model phase step, attempts 7
and 9), which the table below gives. In the ``.ci/run`` of commit 089d194, where row
``model_agreement`` judges it, it read 4.3% at tt, 8.8% at ss and 6.3% at ff on the
resistor-capped ring, in the ``.ci/run`` of commit 3c46107, on the equalizers behind PMOS
limiters with 1.12 fF, 12.4% at tt, 11.6% at ss and 5.8% at ff, and in the ``.ci/run`` of
commit 8a2295a, with 0.80 fF, 13.1% at tt, 19.3% at ss and 6.4% at ff, against 20%. At ss
the transistors' phase step crosses zero at 33.7 ns and the model's at 27.2 ns: the model
reads the ring's gain at the lock point (band 2, 0.306 V) from its grid of vdd/36 steps,
while the ring's gain swings by about ±20% within 60 mV there (``ring-gain-model`` in
``signoff/pending``), so the row holds with little margin at ss.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Peak term (%)
     - 3.4
     - 0.6
     - 7.9
     -
   * - Crossing term (%)
     - 6.2
     - 12.6
     - 2.6
     -
   * - Cycle term (%)
     - 2.8
     - 10.7
     - 5.1
     -
   * - Model agreement (%)
     - 6.2
     - 12.6
     - 7.9
     - ≤ 20
   * - Time to peak, transistors / model (ns)
     - 62.2 / 61.2
     - 63.1 / 58.6
     - 49.6 / 52.0
     -

At ss the model takes back 13.1 ps of the step in the first reference cycle where the
transistors take back 7.1 ps, which sets the crossing term. A bench of the PFD and pump
together (``benches/pump_charge_tb.sp``) gives a charge per picosecond of phase error within
2% of Icp at every corner, and two copies of the ring, one with a 10 mV step on vctrl,
rule out the ring's load on vctrl, so the cause is open. At ff the model's overshoot is 17.8 ps
against the transistors' 9.1 ps, which sets the peak term.

Benches
-------

One script, ``scripts/measure.py``, runs every analog bench at one corner
(``measure.py ring --corner ss``), and ``signoff/pll.toml`` runs benches loop, blocks, margin,
bands, ring, buffer, divider, pump, droop, logic and flow. Bench blocks gives the specification's rows on the
blocks and the model. The ring, buffer, divider, pump and droop benches give the project's own
rows on one block each, so a change to one block reruns that block's bench alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Rows
   * - loop
     - the model's inputs, its calibration of channel 10, the free-running runs, the
       transistor lock run and the model's phase step
     - ``power``, ``ref_spur``, ``lock_tt``, ``lock_tt_phase``, ``lock``, ``lock_phase``,
       ``model_agreement``
   * - blocks
     - every band over the model's grid, the PFD, the pump and its mismatch seeds, the bias
       generator, the divider's first edge and the buffer's delay, then the model's channel
       sweep, the ring gain check, the supply table, the model's droop cases and the noise
       benches
     - ``range_low``, ``range_high``, ``band_overlap``, ``static_phase_error``,
       ``loop_bw_low``, ``loop_bw_high``, ``phase_margin``, ``settling``, ``jitter``,
       ``jitter_stretch``, ``droop_freeze_cycles``, ``droop_overclock``, ``droop_recovery``,
       ``ramp_freezes``, ``droop_cases``
   * - margin
     - bench loop's model inputs and its calibration of channel 10, taken from bench loop
       where it calibrated from the same files, then the model's linear loop at that lock
       point, sampling delay included
     - ``phase_margin_lock`` (50° or more), ``loop_bw_lock`` (7 to 14 MHz)
   * - ring
     - every band at the window ends, the bands of the end channels, fine sweeps of bands 0,
       15, 31 and the band that holds 5.0 GHz, and the start-up cases
     - ``ring_startup``, ``end_channels_inner``
   * - bands
     - every band at the window ends and the bands of the end channels, the first part of
       bench ring alone
     - ``end_channels_inner_wire2`` (0.30 fF), ``range_high_wire2`` (ss, 0.30 fF)
   * - buffer
     - duty cycle from 2.5 GHz to the ring's top rate, mismatch seeds at the top rate
     - ``buffer_duty_out``, ``buffer_duty_div``
   * - divider
     - N = 19 at 4.75 GHz, N = 10 and 20 at the ring's top rate, the prescaler's steps,
       divide-by-2 under cal, the calibration counter and the first edge
     - ``divide_19_min``, ``divide_19_max``, ``divide_top_rate``
   * - pump
     - the pump and its mismatch seeds at the other end of the temperature range (-40 °C,
       or 125 °C at ff)
     - ``static_phase_error_other_temp``, ``pump_compliance_other_temp``
   * - droop
     - the droop detector behind the PFD and pump at stepped lags, the ring at 5.0 GHz with
       vctrl held on the filter, and a kit FO4 chain, each at the corner's supply and 10%
       below it
     - ``droop_detect_margin``, ``droop_tracking_ratio``
   * - logic
     - the control logic's bench around the model and its reset test, in Icarus
     - ``logic_bench``, ``logic_reset``
   * - flow
     - the control logic through the stock OpenROAD flow
     - ``flow_setup``, ``flow_hold``, ``flow_route``

Row ``range_high_wire2`` asks for band 0 at the top of the window to reach 5.0 GHz at ss
with every wire load doubled to 0.30 fF, which stands in for layout. Rows
``end_channels_inner`` and ``end_channels_inner_wire2`` ask that 5.0 and 2.5 GHz are each
held by a band with a faster and a slower neighbour, at every corner with 0.15 and 0.30 fF.

Results
-------

The table of every row of the specification, at each corner, is in the README, and every
figure that the benches print is in ``doc/figures.md``. Both are generated by
``scripts/results_table.py`` from the signoff run named at their head. The lock transient
in ``doc/plots/`` is bench loop's run at tt in that same signoff run, drawn by
``scripts/plots.py --loop-folder``. The tuning curves are ``scripts/plots.py`` at tt, its
own 17-point staircase of five bands through the ring deck on the circuits of commit
8a2295a, run on 2026-12-25 after that CI run, and the phase noise by source in the jitter
section is ``scripts/plots.py --blocks-folder`` on bench blocks' run at tt in the same
signoff run.

.. image:: plots/lock_tt.png

.. image:: plots/tuning_tt.png


Mismatch
--------

Mismatch is a loop over 16 fixed seeds inside the block benches, with BSIM-CMG's delvtrand
and a sigma of 15 mV for one fin, scaled by one over the square root of the fin count.
Bench blocks seeds the charge pump alone at the corner, fed by an ideal reference, and
takes row ``static_phase_error`` as the PFD's reset pulse times the DC up-down mismatch,
plus leakage; bench pump does the same for ``static_phase_error_other_temp`` at the other
end of the temperature range. So both rows count the DC current mismatch of the seeded pump
only. The mismatch of what the pump does while it switches, and that of the PFD and the
bias generator, is not in them, can make the offset several times larger, and is measured
by no bench. Bench buffer seeds the buffer at the ring's top rate at its corner. The
figures below are from the ``.ci/run`` of commit 996baeb, in which one bench blocks ran all
of these and seeded the buffer at 10.3 GHz:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Worst up-down mismatch over the seeds (%)
     - 6.6
     - 6.2
     - 8.2
     -
   * - Static phase error from the seeded pump's DC mismatch, worst seed (ps)
     - 3.3
     - 4.3
     - 3.2
     - ≤ 40
   * - The same at the other temperature (ps)
     - 4.2
     - 5.6
     - 2.4
     - ≤ 40
   * - clk_out duty departure, worst seed (%)
     - 1.3
     - 2.4
     - 1.1
     -
   * - clk_div duty departure, worst seed (%)
     - 1.6
     - 2.3
     - 1.2
     -

The seeded duty figures are printed beside the rows ``buffer_duty_out`` and
``buffer_duty_div``, which are judged without mismatch.

Crossings of the ranges
-----------------------

``make crossings`` (``scripts/crossings.py``) runs, outside CI, every bench whose rows hold
at every corner (blocks, ring, buffer, divider and pump) whole at ten points of the
specification's ranges, one ``measure.py`` run a bench and point. The points are the eight
vertices of the ranges, each with the passives of its process corner, and two crossings of
the passives against the transistors.

.. list-table::
   :header-rows: 1

   * - Point
     - Process
     - vdd (V)
     - Temperature (°C)
     - rscale, cscale
   * - Vertices
     - ss
     - 0.665 and 0.735
     - -40 and 125
     - 1.2, 1.1
   * - Vertices
     - ff
     - 0.665 and 0.735
     - -40 and 125
     - 0.8, 0.9
   * - Fast passives
     - ss
     - 0.665
     - 125
     - 0.8, 0.9
   * - Slow passives
     - ff
     - 0.735
     - -40
     - 1.2, 1.1

Each such row is judged at every point against its limit in ``signoff/pll.limits.toml`` or
``signoff/pll.toml``. The script writes a table of the rows, the other printed figures, the
failed runs, the missed rows and the CPU time of each point to ``table.rst`` in its run
folder (``build/run/crossings``). The points ss_0v665_125 and ff_0v735_m40 are the ss and
ff corners themselves.

``make crossings`` ran on commit bf82fb5 on 2026-12-25, on the ring whose equalizers sit
behind PMOS limiters, with four group runs at once and two workers each, in 1.29 hours and
9.66 CPU hours, with bench blocks at ss, 0.665 V and -40 °C run again beside it for part
of that time (below). The first generated table below is that run's. Every bench ran whole at every point but bench blocks at three: at ss, 0.665 V and -40 °C,
at ss with fast passives and at ff with slow passives it stopped in the ring noise bench,
whose frozen operating points (points 8 and 28, point 29 and point 3) ran away past the deck's nodesets
to kilovolts; the figures that it had printed before are in the table.

The second generated table is bench blocks alone at ss, 0.665 V and -40 °C on commit
74fa080, whose ring noise deck starts each operating point with gmin stepping
(``scripts/crossings.py --point ss_0v665_m40 --group blocks``). It ran through in 0.36 hours and
0.52 CPU hours: the jitter estimate there is 2.52 ps, and every other figure of its rows
reads as in the first table. At the two passive crossings the decks of
the failed points, run alone with gmin stepping in copies of their folders, put every node
between the rails, and 222 other frozen points of seven points moved by 113 µV or less; bench
blocks was not run whole again there (``crossing-noise-passives`` in ``signoff/pending``).

The run before, on commit d6d8ea7 (1.27 hours, 9.95 CPU hours), stopped bench blocks at two
points: at ss, 0.665 V and -40 °C in the ring gain check, whose deck sized bands 5 and 7 from
a geometric series of the end bands' periods, and at ff, 0.665 V and -40 °C in the ring
noise bench, on a frozen point accepted with vctrl at -15 kV (design notes on the ring deck's
expected periods and on the ring noise bench's equalizer nodes). Both are mended on commit
bf82fb5. In that run the pump deck and the supply table ran through at ss, 0.665 V and
-40 °C, where the crossings on the resistor cell had stopped (design note on the pump deck at
the cold drooped supply).

Every row of the specification and every own row but five is met at all ten points:
``ring_fall`` at 0.080% at most (ff, 0.665 V, -40 °C, band 0 near vdd), so no band folds;
the jitter estimate at 3.29 ps at most where it ran; ``loop_bw_high`` at 12.58 MHz at most;
settling at 1.74 µs at most; and bench margin's ``phase_margin_lock`` (54.9 to 59.5°) and
``loop_bw_lock`` (8.0 to 12.1 MHz). With slow passives at ff the least crossover is now
8.44 MHz, where the resistor cell gave 6.74 MHz. The gain linearity figure lies between
7.9% and 11.8% and Kvco at 5 GHz between 3.59 and 5.33 GHz/V. The misses:

- ``trim_gain_error`` at all ten points, 12.9% to 24.8% (worst at ss, 0.665 V, -40 °C,
  channel 9, band 5, 0.337 V), against 10%, as at the corners (section on the fine tuning).
- ``ramp_freezes`` at every ff point (2 to 13), at ss, 0.735 V, -40 °C (8) and at ss,
  0.665 V, -40 °C (2, on commit 74fa080), and ``droop_cases`` (2) at every point but ss with
  fast passives: the voltage-scaling ramp drives vctrl into a rail where the band's fine
  span is short of the ring's speed change over the ramp, as at the corners.
- ``loop_bw_low`` (4.28 MHz) and ``phase_margin`` (47.7°) at ff, 0.665 V and -40 °C, both in
  the model's neighbour case of channel 10: the chosen band's neighbour on the far side of
  the target, band 16, locks at 0.499 V, above the window's top of 0.465 V, where the ring
  gains 1.13 GHz/V and the pump code stands at its top, 31. The band step of the cold
  ring at the low supply is wide against its window there; the neighbour case of channel 0
  locks band 23 at 0.221 V, at 1.16 GHz/V and 6.59 MHz. No
  attempt has been made on it; it stands in ``signoff/pending`` as
  ``crossing-ff-cold-low-neighbour``.

Before the equalizers were put behind PMOS limiters they sat behind ideal resistors, which
spread against the transistors: on that cell (``make crossings`` on commit d933d25) the gain
linearity figure was 194% with fast passives at ss, where band 4 peaked at 6.09 GHz near
0.54 V and fell 14% towards vdd, and with slow passives at ff the gain at 5 GHz was
3.55 GHz/V and the model's least crossover 6.74 MHz against 7 MHz. Three attempts with device
caps in place of the resistors folded the band of 5 GHz at ff by 0.35% and were not adopted
(design notes on the curve shape at the crossings and on the equalizer caps).

.. include:: crossings.rst

Wire loads
----------

Nothing analog is drawn on ASAP7, so a study of wire loads stands in for layout. Every
local net of the schematics carries an estimated 0.15 fF. ``make wireload``
(``scripts/wireload.py``) runs the block and loop benches (blocks, ring, buffer, divider,
pump and loop) at the slow corner with that estimate and with every wire load doubled to
0.30 fF. For the datasheet the 0.15 fF column is taken from the benches at ss of the CI
run, by ``scripts/wireload.py --base-run`` with that signoff run's folder, so only the
doubled loads are run. The script writes the table below from the figures, the rows of
``signoff/pll.limits.toml`` and ``signoff/pll.toml`` that hold at ss, and three of the plan's
budgets that it follows beside them: the PFD's reset pulse of 40 to 60 ps, a band's span
that covers its step, and the ring's gain linearity of 10%. It is not part of CI.

The table below takes its 0.15 fF column from the benches at ss of the ``.ci/run`` of commit
f17eac3 on a clean clone, and its 0.30 fF column from the six benches run at ss with cwire =
0.30 fF by ``scripts/wireload.py``'s own runs (``measure.py MODE --corner ss --at
cwire=0.30e-15``) on commit d933d25, on 2026-12-23, three at a time with two workers each.
The commits between them change no circuit and no figure of those benches. The script wrote
it from their logs with ``--from-logs --base-run`` and that CI run's folder, so its own line
names the later commit. Every bench ran through at both loads, and every row holds at both.

With every wire load doubled, band 0 at ss tops out at 6.42 GHz against 7.76 GHz, so
``range_high_wire2`` holds with 1.42 GHz to spare, and 5.0 GHz sits in band 1 with a faster
and a slower neighbour (bench ring's ``band_5g`` and ``end_bands_inner``). The PFD's reset
pulse grows from 51.1 to 57.5 ps, inside the plan's 40 to 60 ps with 2.5 ps to spare. The
model's crossover moves from 8.52 to 8.48 MHz at its least and from 11.65 to 11.21 MHz at its
most, and the least phase margin from 54.8° to 55.4°. The jitter estimate rises from 2.94 to
3.07 ps, the static phase error from 3.39 to 3.78 ps, and the model's agreement with the
transistors' phase step from 12.1% to 16.5%, against 20%; the transistor lock ends 31.5 ppm
from its target against 32.5 ppm. The divider, buffer and pump rows move by less than
0.6 ps and 0.21% of duty cycle.

.. include:: wireload.rst

Layout of the control logic
---------------------------

The control logic goes through the stock OpenROAD flow on ASAP7 by one script,
``flow/run_flow.py`` (bench ``flow``, ``make flow``), with the configuration and constraints
in ``flow/``. Synthesis runs at the slow corner (CORNER = WC) through the flow's slang front
end, and placement, clock tree, hold repair and routing see both the slow and the fast
Liberty (CORNERS = slow fast) with a hold margin of 20 ps. The core is square at 40%
utilisation. The constraints are in ps and fF:

- clk_ref at 4000 ps, and div_clk at 560 ps, the ring's top band at ff plus 5% over
  N = 10, which it can reach during the band search;
- a derate of 0.95 early and 1.05 late;
- inputs and outputs at 800 ps late and 0 ps early against clk_ref, BUFx2 drive, 2 fF
  loads;
- both clock crossings bounded by one div_clk period, with no hold check.

After the flow the script times the routed layout with its extracted parasitics itself,
once with the slow Liberty alone and once with the fast, so a slip in the flow's corner
list cannot hide a corner. Figures from the ``.ci/run`` of commit 996baeb, whose constraints
clocked div_clk at 730 ps for the earlier ring's top band at ff (13.7 GHz):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Worst setup slack over slow and fast
     - 0.475 ns (slow)
     - ≥ 0
   * - Worst hold slack over slow and fast
     - 0.025 ns (fast)
     - ≥ 0
   * - Violations after detailed routing
     - 0
     - 0
   * - Standard cells, without fill and taps
     - 1807
     -
   * - Cell area
     - 204.7 µm²
     -
   * - Power at tt, 250 MHz
     - 0.30 mW
     -

About 270 of the cells are the flow's repair buffers. Most of them are likely hold
buffers on the input paths, because the inputs carry no minimum delay against a clock tree
of about 130 ps at slow. The flow's own ``make lvs``
fails as installed and is not used. No GDS, DEF or ODB is committed.

The logic with droop tracking and its chain rule went through ``make flow`` on commit
0a296dc with the constraints above. It gave a worst setup slack of 0.298 ns (slow), a worst
hold slack of 0.0255 ns (fast), no violations after routing, 2126 cells, 246.5 µm² and
0.48 mW at tt. With the pump stopped on the falling edge ahead of a freeze, ``make flow``
on commit e279300 gave 0.297 ns of setup slack, 0.0259 ns of hold slack, no
violations, 2093 cells, 241.4 µm² and 0.44 mW.

Planted faults
--------------

Four slips that a designer could make are kept as patches in ``tests/faults/``. Each
``signoff run`` applies every patch to a copy of the project, runs the bench of the row
that its ``[[fault]]`` entry names at every corner, and counts the fault as caught only if
that row passes without the patch and fails with it.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row that must fail
     - Bench
   * - buffer_pullup_weak
     - clk_out driver's pull-up with 8 fins against 20 in its pull-down
     - buffer_duty_out
     - buffer
   * - filter_c2_ratio
     - C2 at C1/10 in place of C1/20
     - phase_margin_lock
     - margin (model's loop at the lock point)
   * - lock_drift_one_sided
     - the lock detector tests only the positive side of its drift
     - logic_bench
     - logic
   * - flow_route_iterations
     - the detailed router stopped after its third iteration, as in a trial run
     - flow_route
     - flow

Run outside signoff on 2026-12-23, ``measure.py blocks --only bench_buffer`` on a scratch copy
of commit e5c4820 with the pull-up slip gave a clk_out duty departure of 12.2% at tt, 22.1%
at ss and 7.4% at ff. ``model_run.py sweep`` of the C2 slip, with the trim constant at 174,
on the parameter files of bench blocks in the ``.ci/run`` of commit 92a4285 gave a least
phase margin of 48.5° at tt, 46.3° at ss and 48.4° at ff. ``logic_bench.py`` with the logic
slip on a scratch copy of commit a74e2ef gave 2 failures, and ``flow/run_flow.py`` with the
router slip on a scratch copy of the flow left 15 violations. With the buffer bench at the
top rate of the ring before its fixed load was cut, the pull-up slip on a scratch copy gave
10.6% at tt, 10.7% at ss and 10.5% at ff (design note on the buffer's top rate).

In the ``.ci/run`` of commit 996baeb every fault was caught: the pull-up slip by a duty
departure of 7.4 to 22.1% over the corners, the C2 slip by a phase margin of 46.3 to
48.4°, the logic slip by 2 failures of the logic bench and the router slip by 5 violations.
Both circuit faults reran the whole of bench blocks at every corner there, and the fault
check took 2016 s of that run. The pull-up slip now reruns bench buffer alone. The C2 slip
reruns bench blocks, which no longer runs the buffer, the divider, the ring's fine sweeps
and start-up, or the pump at the other temperature.

In the ``.ci/run`` of commit f17eac3 every fault was caught again, and the fault check took
870 s: the pull-up slip by a duty departure of 14.1 to 15.9% over the corners (205 s), the
C2 slip by a phase margin of 43.9 to 48.6° (868 s), the logic slip by 2 failures of the
logic bench (14 s) and the router slip by 16 violations (366 s). In the ``.ci/run`` of
commit 108e65f every fault was caught in 1068 s, and in that of commit 35866a8 in 986 s, by
the same figures: the pull-up slip by 14.1 to 15.9%, the C2 slip by a phase margin of 43.9
to 48.6°, the logic slip by 2 failures and the router slip by 19 violations. In the
``.ci/run`` of commit 46f2c6a, where the C2 slip reruns bench margin, every fault was caught
in 528 s, and in that of commit 089d194 in 542 s: the pull-up slip by 14.1 to 15.9%, the C2
slip by a phase margin at the lock point of 50.30° at tt, 48.81° at ss and 49.65° at ff, the
logic slip by 2 failures and the router slip by 19 violations.

These slips were tried on scratch copies and not kept, because none turns a passing row
into a failing one:

- the divider's modulus control gated by s in place of its complement. The divider's bench
  stops at a failed measure, because the divider decks size their run for the ratio asked;
- the pump replica's cascode gate on vcasn in place of vcasp. The pump bench finds no
  operating point;
- the pull-up at 10 fins. The buffer bench finds no operating point at ff;
- the band search's comparison reversed. The logic bench reports failures and then runs
  past its 1 ms limit, which stops it;
- the lock detector armed from ring_en in place of cp_en. The logic bench passes, because
  the divider is held through calibration and the detector sees no edges, so this is no
  fault;
- the fast corner left out of CORNERS. Hold at fast stays at +7.7 ps, because the slow
  corner's repair covers it.

Run time
--------

Every corner keeps the whole transistor lock run, which takes about 20 to 25 minutes a
corner, under the 30 minutes that would call for the specification's two-run scheme. Each
bench was timed alone at tt on 2026-12-23 (design note on CI over its time). Bench loop took
1666 s of wall time and 2514 s of CPU, of which the 250 ns lock run is 24 minutes, and bench
blocks 346 s and 1359 s. The ring's model grid is about half of bench blocks.
Since then the supply table and the droop cases were added to bench blocks, which run
beside its noise benches. The supply table took 167 s of CPU at tt, 188 s at ss and 156 s
at ff: the ring over three bands and five vctrl points at each of four or five supplies,
one aligned-edge detector deck at each supply, and the PFD and pump at 0.9 vdd, three decks
at a time. The droop cases took 38 to 40 s of CPU in Icarus at each corner. Together that
is 3.2 to 3.8 CPU-minutes a corner (supply tables of bench blocks at tt, ss and ff, and the
droop runs named in the section on droop tracking).

Every corner starts at a 4 ps step limit, 50 steps a cycle at 5.0 GHz. The deck sets a
charge tolerance of 1 fC and xmu = 0.49, because trap once stalled on the buffer's first
output edges. At ff a run can still stop where a device evaluation gives NaN at every step
size; the stalls located so far came at the buffer's first edges or at the PFD's reset
(design note on the loop run stalled at ff). A run that stops on a timestep
abort starts the deck at 3.7, 3.9 and 3.8 ps at once, and the first of these in that order
that runs through is kept, so a second stall costs no wait. Only the first of them still in
the order runs at the bench's priority; the others run at the lowest, on idle cores, until
every run before them has stalled. Bench loop prints
``deck_stalls`` and the lock run's ``step_limit_ps``.

``.ci/run`` on a clean clone of commit 0c289b8, with an empty HOME, took 3366 s (56 minutes
6 s) on this 8-core machine, with nothing else run beside it, and ended SIGNOFF OPEN with
every failed item listed in ``signoff/pending``: its spec check passed 43 of 47 items in
2864 s and its fault check caught all four faults in 486 s. Against the run of commit
06b6c60 it adds bench window (34 cases a corner) and bench ring's sweeps between the
window's thresholds at both ends of the supply range, which took bench ring from about 600
to 1269 to 1363 s of CPU a corner. Bench loop at ff stalled at 4 ps at 109.8 ns and kept its
3.7 ps run, as before. The run of commit ec867b4, with the window comparators and the
droop detector's long tap in the core, was stopped in its fault check after bench loop at ff
had stalled at every step limit (design note on the loop run stalled at ff). The landing
run of commit 4de36f0 took 2540 s and exited 0; its output was not kept.

``.ci/run`` on a clean clone of commit 06b6c60, with an empty HOME, took 2771 s (46 minutes
11 s) on this 8-core machine, with nothing else run beside it, and ended SIGNOFF OPEN with
every failed item listed in ``signoff/pending``; its spec check took 2300 s and its fault
check 456 s, 20077 s of CPU in all, and bench loop at ff ended the spec check after the
same stall at 4 ps, 109.8 ns into the lock run, on clk_out. Against the run of commit
bf82fb5 it adds only the ring noise deck's gmin stepping, and it printed the same figures but for CPU times;
the README table and the bench figures are from it.

``.ci/run`` on a clean clone of commit bf82fb5, with an empty HOME, took 2873 s (47 minutes
54 s) on this 8-core machine, with nothing else run beside it, and ended SIGNOFF OPEN with
every failed item listed in ``signoff/pending``. Its spec check took 2340 s and its fault
check 510 s; 20606 s of CPU in all. The spec check again ended with bench loop at ff, at
2340 s: its lock run stopped at 4 ps after 109.8 ns with "timestep too small" on clk_out, and
the 3.7 ps run was kept. Against the run of commit 8a2295a below, this one adds the pump
deck's finer both-on sweep, the ring deck's second probe (the design notes on the pump deck at
the cold drooped supply and on the ring deck's expected periods) and the ring noise deck's
nodesets on vctrl and en.

``.ci/run`` on a clean clone of commit 8a2295a, with an empty HOME, took 2839 s (47 minutes
19 s) on this 8-core machine, with nothing else run beside it, and ended SIGNOFF OPEN. That
is under the 3264 s of the last run before the equalizers behind PMOS limiters, but over the
plan's 40 minutes. Its spec check took 2315 s and its fault check 507 s; 20683 s of CPU in
all. The spec check ended with bench loop at ff at 2332 s: its lock run stopped at 4 ps
after 81.8 ns with "timestep too small" on clk_out and no warning before it, and the 3.7 ps
run, started at once, was kept. Bench ring took 549 to 593 s of CPU a corner, bench bands
148 to 157 s, the supply table 282 to 314 s and bench droop 178 to 352 s.

The run of commit 3c46107, which brought the equalizers behind PMOS limiters and the
staircase ring deck, took 3447 s (25266 s of CPU), and that of commit f78085d 3573 s. Every
ring deck then ran 40 expected periods of run-in and three of settling a point, so bench
ring took 788 to 863 s of CPU a corner against about 215 s before it. The deck now runs 20
periods of run-in and two of settling a point, with the same four measured cycles; band 8
at tt and band 0 at ff over the model's grid read within 0.04% and 0.07% of the longer run
for 22% less CPU time, and a sweep of two points, such as the window ends, runs about 32
expected periods against 53 (design note on CI over its time).

``.ci/run`` on a clean clone of commit 089d194, with an empty HOME, took 2895 s (48 minutes
15 s) on this 8-core machine and ended SIGNOFF PASS on the resistor-capped ring, under the aim of 50 minutes, with
nothing else run beside it. Its spec check took 2333 s and its fault check 542 s, and the
tests ran beside the spec check. Sign-off starts the runs in the order of the rows that need
them, so the logic bench, the flow and the three loop and three blocks benches start first,
and the short block groups follow as slots come free, above bench blocks in priority. The
lock runs started after about 476 s at tt and ss and 515 s at ff. At ff the lock run stopped
at 4 ps after 45.8 ns, and of the runs that then started at once the 3.9 ps run was kept;
it ended the spec check at 2352 s. Bench margin took bench loop's calibration at each corner
in about a second. The fault check reruns bench margin at three corners, two at a time, for
``filter_c2_ratio``, beside the flow for ``flow_route_iterations``, which ended it, and the
buffer and logic benches.

The run before it, of commit 46f2c6a, did the same work in 3008 s, 8 s over the aim. There
bench margin repeated bench loop's model inputs and calibration in the spec check, with the
same parameter files and the same figures, and the 3.8 ps retry at ff ran at the bench's
priority for 23 minutes beside the 3.9 ps run that was kept. Bench margin now takes a
calibration that bench loop made from the same files, and a retry that is kept only should
the runs before it stall runs at the lowest priority (design note on CI over its time).
Since the best run before these, of commit f17eac3 (3026 s), the droop tracking added the
supply table and the droop cases to bench blocks and bench droop to the spec check, and the
benches were cut where they ran what no figure reads or waited on one another: bench loop
tables only the bands that its band search can reach, the ring deck runs each point only as
long as its measured cycles need, the divider's first-edge runs stop after the first edge,
the PFD deck runs beside the pump runs, the rows with doubled wire loads run the ring's
window ends alone (bench ``bands``), the preset's free-running runs start three at once,
and the C2 slip reruns bench margin in place of bench blocks. None of these moves a figure
of the blocks. The lock run at ff, which runs 23 to 30 minutes at 3.7 to 3.9 ps under the
load of the other benches, still sets the spec check, and its speed moves by a fifth from
one run to the next, so the run's time can move by several minutes for the same work. Read
as if the lock runs had ended at 200 ns, the CI run of commit 0e46ca7 gives 77 to 88 ppm
against the limit of 100 ppm, so the lock run is kept whole at every corner. The longer
studies are outside CI: ``make crossings``, ``make wireload``, ``make slice`` and ``make
pfd-trip``.

Sign-off
--------

The project's sign-off is ``signoff run signoff/pll.toml``, which ``make check`` and
``.ci/run`` call, and only SIGNOFF PASS is signed off. The ``.ci/run`` of commit 0c289b8,
whose circuits are the ones built, ended SIGNOFF OPEN, as did those of commits 06b6c60,
bf82fb5 and 8a2295a: its
spec check passed 43 of 47 items, every row of the specification among them, and its fault
check caught all four planted faults. It missed ``trim_gain_error`` and
``window_gain_error`` at every corner,
``ramp_freezes`` at ff and ``droop_cases`` at ss and ff, each listed in ``signoff/pending``
under its sign-off key. The
release runs before, on commits 1e8c5c3, f17eac3 and 108e65f, ended SIGNOFF PASS on the
resistor-capped ring, which met every row then judged.

Known misses
------------

All but the last stand in ``signoff/pending``, from the ``.ci/run`` of commit bf82fb5 unless
named; the ``.ci/run`` of commits 06b6c60 and 0c289b8 printed the same figures for the rows
they share. The last is a limit of use, which no row of the specification sets.

- ``trim_gain_error``: the trim's gain lies 14.5% to 19.8% off the ring's local gain at the
  lock points, against 10% (section on the fine tuning), and 12.9% to 24.8% at the ten
  points of the ranges (section on the crossings).
- ``window_gain_error``: the ring's gain between the window comparators' thresholds lies
  27.6% to 40.9% off its chord, against 10%, in the ``.ci/run`` of commit 0c289b8 (section on
  the fine tuning).
- The window comparators and the droop detector's long tap are built and meet their rows,
  but are not placed in ``pll_core``, because with both placed the lock run at ff stalled
  at every step limit (section on the window comparators).
- ``ramp_freezes`` at ff and ``droop_cases`` at ss and ff: the voltage-scaling ramp to
  0.665 V freezes 10 times on band 17 at ff, and at ss it pushes vctrl past the pump's
  compliance at both ends of the supply (section on the fine tuning). At the crossings the
  ramp freezes at every ff point and at ss, 0.735 V and 0.665 V, -40 °C.
- At ff, 0.665 V and -40 °C the model's least crossover is 4.28 MHz and its least phase
  margin 47.7°, against 7 MHz and 50°, in the sweep's neighbour case of channel 10, whose
  band locks above the window (section on the crossings).
- The model's local ring gain lies 4.1% to 5.6% off the ring deck's, against the plan's 3%.
- ``.ci/run`` took 3366 s on commit 0c289b8, over the 2771 s of commit 06b6c60 and the
  plan's 40 minutes.
- The bias generator draws 0.41 mW at tt, mostly in the vset string, which must settle C1.
- The transistor droop run is made outside CI, and ``signoff/pll.toml`` has no row
  droop_tt_overclock (section on droop tracking).
- A calibration holds its channel over a limited change of temperature only: at the typical
  corner the band picked at 25 °C for 5.0 GHz does not reach it at -40 °C, and relock_en,
  clear after reset, must be set for a loss of lock to calibrate again (section on the
  control logic).

The prescaler runs free through the divider's reset, so the first divider edge comes 18.3
to 20.1 ring cycles after release at N = 20, not exactly N. The divider bench measures that
spread at each corner, and the model's settling sweep runs every change at both of its
ends. The hold settles to the tap in 38 ns at tt and 50 ns at ss, so the logic's Hold and
tap steps last 14 cycles (56 ns).
