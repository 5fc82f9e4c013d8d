Design review
=============

Each finding below is a concrete case in which the plan failed, worked through from the
specification and the plan alone before any circuit was drawn. The plan now carries each
fix, and no limit was eased. A test that is not built yet is named as such and stands in
``signoff/pending`` under the key given.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The bottom band misses 2.5 GHz at ff. Band 31 is mostly ideal switched
       capacitance, which shrinks with cscale, so a typical low end of 1.8 GHz lands near
       2.7 GHz at the fast corner.
     - high
     - The typical range reaches 1.6 GHz or lower. Corner factors are taken from the
       ring's own band 0 and band 31 with cscale applied.
     - Ring bench in bench ``blocks`` at every corner (``range_low``).
   * - R2
     - The lock detector stays armed through a channel change. Under Hold the prescaler
       divides by 2, the window counts 35 against 32, loss of lock is set and the
       calibration restarts for ever.
     - high
     - The detector is held in reset from the channel write until Close and starts on a
       fresh window. Only a detector that has seen lock sets the sticky bit or restarts.
     - Logic bench (``benches/pll_ctrl_tb.sv``, row ``logic_bench``): locked channel
       changes with relock enabled, one calibration each and the sticky bit clear, and a
       frequency jump after lock that sets it.
   * - R3
     - At ss band 0's middle-tap count (156.5) is under the target (160) on channel 10,
       so the plan set cal_fail although the high tap reaches 5.16 GHz.
     - high
     - cal_fail only for a target above band 0's high-tap count, below band 31's low-tap
       count, or a trim difference under 2.8 N.
     - Logic bench: band 0 just under the target at the middle tap locks with no
       cal_fail, and a ring table that misses the target ends in cal_fail with the loop
       open. The model sweep at ss calibrates channel 10 on band 1 with no cal_fail.
   * - R4
     - Nothing drove the prescaler's cal pin or the divider's restart. At N = 11 the
       count reads 80 against 88 and the search picks a band 10% fast.
     - medium
     - pll_ctrl drives cal and div_rst. The ring has an enable pin.
     - ``tests/test_core_ports.py`` fails on any leaf input left undriven in
       ``pll_core.sp``. The model sweep in bench ``blocks`` calibrates all 11 channels
       at every corner through pll_ctrl's cal and div_rst.
   * - R5
     - The loop closed at a random divider phase. A 3.8 ns DN pulse moves vctrl by
       0.35 V, out of the pump's compliance, and sel was left at the high tap.
     - medium
     - sel returns to the middle tap in the pump-code step, the divider restarts in phase
       at Close, settling is budgeted at 140 cycles, and ring and pump are fitted over
       the whole vctrl range.
     - The model sweep in bench ``blocks`` runs every change at both ends of the
       divider's measured first-edge spread, with the pump's compliance asserted while
       the loop is closed (row ``settling``, figure ``model_assertions``). The logic bench
       fails if sel is left off the middle tap at Close.
   * - R6
     - The transistor loop needs 1 to 1.5 ps steps, so 400 ns of the whole deck took 42
       to 60 minutes a corner.
     - high
     - The run is 250 ns, the loop bench fits only the 5.0 GHz band, and each corner is
       timed on a 5 ns slice.
     - ``make slice``, recorded in the datasheet.
   * - R7
     - A 5 mV preset error moves time to peak by 38%, so the comparison with the model
       would measure the preset, not the model.
     - high
     - The model starts from the frequency and phase error that the transistor run
       shows in its first cycles. Figures are taken on the response less its final mean.
     - Bench ``loop`` starts the model's phase step from the transistor run's first
       cycles and compares the responses less their final means (row
       ``model_agreement``).
   * - R8
     - Equal capacitor steps give a top band step of 8% against a 4% mean, which needs
       more fine span than 0.5/V gives over the slow corner's window.
     - medium
     - The bank is weighted for steps even in log frequency, and the ring bench prints
       the local gain against the chord near the middle tap.
     - Ring bench (``band_overlap`` and the gain linearity figure).
   * - R9
     - A fixed trim floor of 30 counts rejects channel 0 at ss with 0.4/V and passes a
       dead band at channel 10.
     - low
     - The floor is 2.8 N counts.
     - Logic bench: a band at 0.45/V on channel 0 passes and one at 0.25/V on channel 10
       fails.
   * - R10
     - A CML pair at 0.7 V cannot centre its output on an inverter threshold, so the duty
       cycle at 5 GHz is 35/65.
     - medium
     - The pair is AC-coupled into inverters self-biased by resistive feedback.
     - Buffer bench in bench ``blocks`` (duty cycle of both outputs at every corner).

Second round
------------

These cases came from a second reading of the plan, and each holds for the plan as it
stood. S1 and S3 were run on the first-cut circuits (ring decks, where the first delay
cell fell into a common-mode ring at high vctrl, and the divider bench at N = 19).
S2 follows from the sequence and was not simulated. S4 waits for the logic. S5 is a rule of
the run scheme, and the timed slices apply it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - All ring nodes start near equal and ring_en rises. The in-phase modes grow at
       least as fast as the differential one, so the outputs can swing together and the
       buffer sees no clock. The loop run starts from presets and never shows it.
     - high
     - Each stage has a weak cross-coupled pair, and ring_en low parks the ring in a
       differential state.
     - Ring start-up deck from near-equal nodes at both ends of vctrl, own row
       ``ring_startup`` at every corner.
   * - S2
     - During calibration the PFD sees reference edges with the divider held, so UP is
       set when cp_en rises at Close and the loop starts a full cycle out.
     - high
     - The PFD has a reset input tied to div_rst, released on a reference edge with the
       divider's first edge due N ring cycles later.
     - PFD bench (rst clears a held UP, and no edge passes while rst is high). pll_ctrl
       releases div_rst on a reference edge at Close. The prescaler still runs free
       through the reset, so the first divider edge comes 18.4 to 20.1 ring cycles after
       release at N = 20; the divider bench measures that spread and the model sweep runs
       every change at both of its ends.
   * - S3
     - No row exercised divide-by-3. A late mc at 4.75 GHz divides by 18 and the loop
       locks at 4.5 GHz, where the lock detector sees a perfect count.
     - high
     - Own rows run buffer-fed prescaler and counters as transistors at 4.75 GHz with
       N = 19 at every corner.
     - Divider bench, rows ``divide_19_min`` and ``divide_19_max``.
   * - S4
     - A lasting frequency error below 1/32 never makes a window differ by two, so lock
       is never lost, and at 0.5% four equal windows can set it.
     - medium
     - The detector carries the count difference across windows, clears lock when the
       running difference reaches two, and needs a longer slip-free run to set lock.
     - Logic bench: a steady 2% error clears lock, and a steady 0.5% error never sets it.
       Lock needs 8 windows with no change of the running difference.
   * - S5
     - The plan dropped the whole transistor loop at 20 minutes at ss for every corner,
       where the specification allows it only past 30 minutes a corner.
     - medium
     - The threshold is 30 minutes, judged at each corner on its own. A corner under it
       keeps the whole transistor run.
     - ``make slice`` at every corner, recorded in the datasheet.

Review of the first loop
------------------------

These cases came from running the landed benches at the crossings of the specification's
ranges and from reading the netlists of the first closed loop.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ss, 0.665 V and -40 °C the pump's replica amplifier and dump follower ran out
       of range: compliance 23.4%, mismatch 22.7%, static phase error 35.8 ps, and the
       worst mismatch seed 57%. Its mirrors ran near 0.5 µA a fin.
     - high
     - Complementary input pairs on one tail from iref, the replica's pairs ratioed 1:3,
       and every mirror device at four times the fins.
     - Bench ``blocks`` runs the pump again at the other end of the temperature range,
       own rows ``static_phase_error_other_temp`` and ``pump_compliance_other_temp``.
   * - L2
     - The ring bench's run lengths and the divider's top rate were tables keyed by the
       corner's name, so the ring bench aborted at ff, 0.665 V and 125 °C.
     - medium
     - Both come from short ring runs inside the bench at the same corner.
     - ``make crossings``, recorded in the datasheet.
   * - L3
     - At ff with slow passives the bias bench stalled at 521 ns and one pump seed lost
       its operating point.
     - medium
     - Both were the decks' faults: the bias bench now loads ibias with the buffer's tail
       alone, and the pump deck clamps iref and skips the plain Newton start.
     - ``make crossings`` (both benches ran at all four crossings).
   * - L4
     - Trap stalled at ff on the buffer's first output edges at a 4 ps limit, so ff ran at
       2 ps and took 31.5 minutes.
     - medium
     - A charge tolerance of 1 fC and xmu = 0.49 in the loop deck. Every corner runs at
       4 ps, and a timestep abort fails the run.
     - Bench ``loop`` (``step_limit_ps``) at every corner.
   * - L5
     - The free-running correction left the preset 71 to 1236 ppm off, and a fixed
       250 ns could cut off the filter zero's slow tail.
     - medium
     - Up to four free-running runs, each at the preset that the runs before it predict,
       until the output lies within 20 ppm. The run prints the margin from the phase
       error's settling to its end.
     - Bench ``loop`` (``preset_residual_ppm``, ``settle_margin_ns``).
   * - L6
     - The prescaler runs free through div_rst, so the first divider edge comes 18.3 to
       20.1 ring cycles after release, not exactly N.
     - low
     - Not mended in the circuit. The divider bench measures the spread, and the model
       runs every change at both of its ends.
     - Row ``settling`` at every corner.
   * - L7
     - In the CI run of commit 408b887 the ff lock run stopped at 17.7 ns on a device
       evaluation that gave NaN at every step size, with the fix of L4 in place.
     - medium
     - A stalled loop deck run is run again at 3.9 ps, then at 3.8 ps. Any other failure
       still fails the bench.
     - Bench ``loop`` (``deck_stalls``, ``step_limit_ps``) at every corner.
   * - L8
     - The least crossover at ff was 6.95 MHz against 7, because the trim reads the chord
       between the outer taps and ff's curve bends most.
     - high
     - The trim constant, 186 in place of 175, centres the corners' spread in the window.
     - Rows ``loop_bw_low``, ``loop_bw_high`` and ``phase_margin`` at every corner.
   * - L9
     - The loop deck closed the loop with the bias generator's pbias still settling, so
       the pump ran at 66 to 92% of its current and the model's phase step disagreed by
       74.5% at tt.
     - high
     - The deck presets pbias from the bias bench's settled value at the same corner.
       The difference fell to 11.6% at tt and 16.3% at ff. At ss it is 81.6%, because
       of the pump's charge on short pulses, and stands pending.
     - Row ``model_agreement`` at every corner.
   * - L10
     - The model crawled through zero-time filter steps once vctrl reached the pump's
       compliance edge, and the logic bench stopped advancing.
     - medium
     - A filter step of no elapsed time returns at once.
     - Bench ``logic`` (row ``logic_bench``).

Review of the noise estimate
----------------------------

These cases came from the first jitter estimate, from the equalizer attempts at the
crossings and from the bench runs that followed them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The first-cut ring draws 0.18 mW at 5 GHz and gave -74.0 dBc/Hz at 1 MHz at ss.
       Folded through the loop, the estimate was 3.8 ps at ss, of which the ring took
       3.7 ps, against a limit of 4 ps and the plan's ring share of 2 ps.
     - high
     - Every width and capacitor of the delay stage doubled, the equalizers' resistors
       halved, and the fixed load raised to 3.5 fF to hold band 0 near 8.7 GHz at tt.
     - Row ``jitter`` (and ``jitter_stretch``, printed) at every corner, bench ``blocks``.
   * - N2
     - The noise budget splits 2 ps to the ring and 1.5 ps to the pump and filter. The
       estimate gives the ring 1.71, 2.42 and 1.32 ps at tt, ss and ff, and the pump, bias generator and filter
       together 0.96, 1.07 and 0.84 ps (the .ci/run of commit 5a36966).
     - medium
     - Not mended. The total holds 25% margin on 4 ps at every corner, so the budget's
       split is not pursued further.
     - Figures ``jitter_ring_ps``, ``jitter_pump_ps``, ``jitter_bias_ps``,
       ``jitter_filter_ps`` of bench ``blocks`` at every corner.
   * - N3
     - The equalizers sit behind ideal resistors that spread ±20% against the
       transistors, so with fast passives at ss the gain linearity figure is 194% and
       the band of 5 GHz falls 14% above 0.54 V, and with slow passives at ff the gain at
       5 GHz is 3.55 GHz/V (``make crossings`` on commit d933d25).
     - medium
     - Three attempts with device caps in place of the resistors made the curve follow
       the transistors at both crossings, but folded the 5 GHz band at ff by 0.35% and
       lowered Kvco there to 2.9 GHz/V, so they were not adopted. The equalizers now sit
       behind PMOS limiters, and no resistor sets their current (F1).
     - ``make crossings`` on commit bf82fb5: gain linearity 7.9% to 11.8% and least
       crossover with slow passives at ff 8.44 MHz against 7 MHz; row ``ring_fall`` met at
       all ten points (F1).
   * - N4
     - The doubled ring's Kvco at the ff lock point fell from 4.1 to 3.7 GHz/V, and the
       least crossover at ff fell to 6.78 MHz with the trim constant at 186.
     - high
     - Trim constant 196, which puts the corners' spread (1.91 against the window's 2.0)
       at the window's centre.
     - Rows ``loop_bw_low``, ``loop_bw_high`` and ``phase_margin`` at every corner.
   * - N5
     - Taking each node's 1/f current as one source let the pull-up and pull-down halves
       of the cycle cancel, and understated the ring's flicker term five-fold at tt.
     - medium
     - The flicker term is summed over devices, each with its own cycle mean. The
       per-node figure and an upper bound are printed beside it.
     - ``tests/test_ring_noise.py``; figures ``ring_pn_flicker_nodes_rad2hz2`` and
       ``ring_pn_flicker_bound_rad2hz2`` of bench ``blocks``.

Review of the logic's layout and the model's pump
-------------------------------------------------

These cases came from the control logic's first pass through the OpenROAD flow and from the
bench of the PFD and pump's charge per picosecond of phase error.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The plan times the logic at the reference rate, but during the band search
       div_clk can reach the ring's top band at ff over N = 10 (1.37 GHz), and it clocks
       the lock detector's Gray counter.
     - medium
     - The flow's constraints clock div_clk at 730 ps, and both clock crossings are
       bounded by one div_clk period with no hold check.
     - Row ``flow_setup`` (bench ``flow``), timed on the routed design at the slow and
       fast corners.
   * - P2
     - The inputs carry a minimum delay of 0 ps against a clock tree of about 130 ps at
       slow, so every input path needs hold buffers (about 268 of the 1809 cells).
     - low
     - Kept as the cautious budget, since the register host's own clock tree is not
       known. Hold is met at both corners.
     - Row ``flow_hold`` (bench ``flow``).
   * - P3
     - The model's pump mirrored the pump bench's ideal 10 µA, while the product's pump
       mirrors the bias generator's Vref/R: 8.13 µA at ss and 13.30 µA at ff. The model's
       crossover tilted high at ss and low at ff, the trim constant of 196 was set against
       that tilt, and the model's phase step missed the transistors' by 60.5% at ss and
       43.9% at ff.
     - high
     - The pump table is scaled by the bias bench's iref at each corner, and the trim
       constant is 174 (design note on the model pump's reference).
     - Rows ``loop_bw_low``, ``loop_bw_high``, ``phase_margin`` and
       ``model_agreement`` at every corner; ``tests/test_model_params.py``.

Review of the layout margins and the range box
----------------------------------------------

These cases came from the wire-load study, from runs of the landed benches at points of the
specification's ranges with their own corner headers, and from the model comparison of the
first full loop at every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - With every wire load doubled at ss, band 0 topped out at 4.93 GHz, so no band held
       5.0 GHz and channel 10 could not be calibrated after layout. At 0.15 fF 5.0 GHz
       already sat in band 0 at ss, with no faster band beside it, while 2.5 GHz needed
       band 29 at ff.
     - high
     - Fixed load cut from 3.5 to 1.12 fF and the bank refitted, so band 0 reaches
       6.41 GHz at ss with doubled wire loads and 5.0 and 2.5 GHz sit in inner bands at
       every corner and both loads (design note on the ring with doubled wire loads); 0.80 fF
       since the equalizers sit behind PMOS limiters (F5).
     - Rows ``range_high_wire2`` (bench ``bands`` at ss, cwire 0.30 fF),
       ``end_channels_inner`` (bench ``ring`` at every corner, 0.15 fF) and
       ``end_channels_inner_wire2`` (bench ``bands`` at every corner, 0.30 fF).
   * - M2
     - The re-centred ring's band 0 reaches 16.8 GHz at ff, above the 10.3 GHz up to which
       the buffer's duty cycle was measured and the 13.7 GHz at which the flow clocked
       div_clk.
     - medium
     - The buffer bench takes the ring's top at its own corner from a ring probe and
       measures duty cycle and its mismatch seeds there. The flow clocks div_clk at
       560 ps.
     - Rows ``buffer_duty_out``, ``buffer_duty_div``, ``divide_top_rate`` and
       ``flow_setup``.
   * - M3
     - The PFD's reset pulse was 66 ps at ss and 36 ps at ff, and 87 ps at ss with
       doubled wire loads, against 40 to 60 ps.
     - medium
     - The reset is timed by a resistor against a keeper, which runs slow where the gates
       run fast. It measures 44.3 to 56.8 ps at tt, ss and ff with both loads (design
       note on the reset width).
     - Figure ``pfd_reset_ps`` of bench ``blocks``; wire-load table.
   * - M4
     - The model's ring curve, a cubic through 7 points, gave 5.51 GHz/V at the tt lock
       point where the ring bench gives 4.99 GHz/V, so the model ran about 14% ahead of
       the transistors and its crossover read high.
     - high
     - The model's grid steps by vdd/36 across the window with spline tangents, and bench
       ``blocks`` checks the model's gain against the ring deck at every lock point.
     - Figure ``ring_gain_error_pct`` of bench ``blocks`` (aim 3%, see
       ``signoff/pending``); row ``model_agreement``.
   * - M5
     - At ss, 0.665 V and -40 °C the PFD bench found no operating point.
     - medium
     - The PFD deck goes straight to gmin stepping (design note on the PFD's cold
       operating point).
     - ``make crossings`` at every vertex of the range box, on commit d933d25: the PFD and
       pump benches ran at all ten points.
   * - M6
     - At -40 °C the ring noise bench stopped on its PSD fit at three points inside the
       ranges, so no jitter estimate existed there.
     - medium
     - The fit is held non-negative, the buffer input gets a nodeset, and every frozen
       point's operating point is checked against the rails (design note on the cold
       fit).
     - ``tests/test_ring_noise.py``; ``make crossings`` on commit d933d25, with a jitter
       estimate at all ten points (1.32 to 2.94 ps).
   * - M7
     - The two planted circuit faults reran every block bench, the noise benches and the
       model at three corners, and CI took 70 minutes.
     - medium
     - The block measurement is split into benches ``blocks``, ``ring``, ``buffer``,
       ``divider`` and ``pump`` of one script, so the buffer's fault reruns the buffer's
       bench alone.
     - CI time recorded in the datasheet: 3026 s on commit f17eac3, 26 s over the aim,
       3264 s on commit 35866a8, with the droop rows and the bench ``bands``, and 2895 s on
       commit 089d194, with bench ``margin`` for the C2 slip, under the aim.
   * - M8
     - At ff, -40 C with slow passives the PFD held up and dn both high and never reset,
       because the lag stage's keeper drew more than Rdly could give at the sense threshold.
     - high
     - The keeper sits behind Rkeep, which scales with Rdly, so its current stays a fixed
       share of the resistor's and it can stretch the reset but never hold it (design note
       on the PFD reset width).
     - PFD bench at tt, ss and ff at 0.15 and 0.30 fF, 44.9 to 57.5 ps, and ``make
       crossings`` on commit d933d25, with benches blocks and pump whole at all ten points,
       42.4 to 54.4 ps.
   * - M9
     - The model's local ring gain missed the plan's 3% at ss (3.93% at channel 9, band
       4, 0.388 V). The ring deck reads four cycles inside the ring's start-up settling,
       0.4% to 0.9% low, in steps of 0.13% where its window moves by a cycle.
     - medium
     - Not made yet: one staircase transient a band. Through settled figures the model's
       gain at that point lies within 0.2% of the deck's (design note on the ring deck's
       settling window).
     - Figure ``ring_gain_error_pct`` of bench ``blocks``; listed in ``signoff/pending`` as
       ``ring-gain-model``.

Droop tracking
--------------

D1 to D6 came from the review of the supply-droop tracking in the plan. The logic, the
detector, the filter's supply share and the model's supply input are built. D1, D3 and D7
are covered by the directed droop bench, which drives late and the counts as a droop would,
and D1 and D3 also by the model's droop cases in bench ``blocks``, which close the logic
around the model with its detector. D4 belongs to the model comparison. D7 is a finding of
the logic as built, D8 and D9 of the detector and the filter as built, and D10 and D11 of
the model's droop cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With droop_en set, the detector fires during the pull-in after a channel change,
       and Count never ends.
     - high
     - The detector is armed only while locked is set.
     - Case "no freeze in the pull-in after a channel change" of
       ``benches/pll_ctrl_droop_tb.sv`` (``tests/test_droop_logic.py``), and the model's
       channel change from 0 to 10 with droop_en set, judged in row ``droop_cases`` of
       bench ``blocks`` at every corner.
   * - D2
     - A voltage-scaling ramp of 70 mV in 1 µs lags 125 ps at ff and freezes the loop.
     - high
     - The case is 70 mV in 4 µs, and t_late sits above the PFD delays, the static phase
       error and the ramp's lag.
     - Row ``ramp_freezes`` of bench ``blocks`` at every corner, with the model's
       largest lag printed as ``ramp_lag_ps``. At ff a ramp locked on band 18 ran out of
       tuning range, which the search's choice of the faster band at a tie (D11) ended.
   * - D3
     - A supply that settles 3% low never ends Count, and locked stays set.
     - high
     - Count ends after 1 µs as a loss of lock.
     - Cases "counts 3% low" with relock_en set and clear of
       ``benches/pll_ctrl_droop_tb.sv``: locked clears 250 cycles after the freeze, and one
       recalibration follows with relock_en. The model's step 3% low with relock_en set
       is judged in row ``droop_cases`` of bench ``blocks`` at every corner.
   * - D4
     - At ss a 0.1 ps change near a flat overshoot moved the time to peak by a whole
       reference cycle, and the settling time to a 10% band jumped by half the response,
       so the agreement figure read 112%.
     - high
     - The timing term is the interpolated time at which each response first reaches its
       final value, beside the peak and the largest cycle-by-cycle difference. Time to
       peak and settling time are printed, not judged.
     - Row ``model_agreement`` at every corner; ``tests/test_loop_figures.py`` moves one
       sample near the peak by 0.1 ps.
   * - D5
     - A droop just after a reference edge is caught only on the third edge at ss.
     - low
     - The freeze budget is three reference cycles.
     - Row ``droop_freeze_cycles`` of bench ``blocks`` at every corner, on the model's
       droop with its onset at four points over one reference period. With the pump
       stopped on the falling edge ahead of the freeze it is at most 2.75 periods, at ss
       (section on droop tracking in the datasheet).
   * - D6
     - The model's supply term would be fitted only from 0.599 to 0.698 V at ss, while
       the voltage-scaling case reaches 0.735 V.
     - low
     - The ring is tabled from 0.9 vdd to the larger of 1.05 vdd and 0.735 V, and the
       PFD and pump benches run again at the drooped supply.
     - The supply table of bench ``blocks`` at every corner (``scripts/bench_supply.py``),
       which the model's droop rows run on, and ``tests/test_model_supply.py``.
   * - D7
     - A count within one of 4N accepts a ring 2.5% off its target at N = 10. A supply
       that settles 1 to 2.5% low closes the loop, the pull-in sets late again, and the
       loop freezes again, with no 1 µs limit over the chain of events.
     - medium
     - A freeze within 32 cycles (one lock-detector window) of a close joins a chain. The
       1 µs limit counts from the first freeze of the chain, gaps included, and the chain
       ends in the same loss of lock as a single long droop. The chain is one event in
       DROOP_COUNT.
     - Cases "chain of freezes 2% low" (loss of lock 250 edges after the first freeze,
       then one recalibration), "two droops QUIET + 1 edges apart" (two events, no loss of
       lock) and "chain of freezes QUIET edges after each close" (relock_en clear, loss of
       lock on the edge after the first freeze past the limit) of
       ``benches/pll_ctrl_droop_tb.sv``, passed in the pytest run of commit 0a296dc; not
       yet around the model.
   * - D8
     - With vctrl held at a fixed voltage the ring slows by 14.8% at tt and 12.6% at ss
       for a 10% droop, less than a kit FO4 chain (15.0%), so the clock would stretch less
       than the logic slows (tracking ratio 0.989 and 0.838).
     - high
     - Half of C1 and of C2 returned to vdd, so the held vctrl fell by half of the droop.
       The ring behind PMOS-limited equalizers slows more on its own (1.02 at ss to 1.38
       at ff), and the share is now an eighth.
     - Row ``droop_tracking_ratio`` of bench droop at every corner (1.188, 1.037 and 1.469
       at tt, ss and ff on commit ed39ee2 with half; 1.223, 1.073 and 1.443 with an
       eighth, bench droop run alone at each corner on the working tree of commit
       8a2295a).
   * - D9
     - A t_late of 150 to 300 ps at every corner and supply leaves no room for 20 ps of
       margin at ff, because an inverter chain spreads by three from ff to ss at the
       drooped supply.
     - low
     - t_late is sized for the margin at ff (33.0 ps) and runs to 622 ps at ss at the
       drooped supply. The freeze-latency row of the model is to judge the cost.
     - Row ``droop_detect_margin``; the budget miss stands in ``signoff/pending`` as
       ``droop-t-late-budget``.
   * - D10
     - A droop inside the band search reads the bands that it covers 15 to 20% slow, and
       the search closes on the faster band (band 8 for 9 at tt, band 2 for 3 at ss). The
       detector cannot see it, since it is armed only in lock.
     - medium
     - The search counts the other neighbour twice and searches again, once, when the first
       count reaches the target that the search had found it below, or the second moved.
     - Row ``droop_cases`` of bench ``blocks`` at every corner (the droop 30 and 90
       reference cycles after a write of channel 10), and the logic bench's band checks
       (design note on the droop in the band search).
   * - D11
     - At ff channel 10 calibrates to band 17 or 18 by the end of the divider's first-edge
       spread, and on band 18 the voltage-scaling ramp to 0.665 V needs vctrl at 0.85 V.
     - medium
     - The search keeps the faster band unless the slower counts nearer by more than two
       counts, so the lock point lies lower in vctrl.
     - Row ``ramp_freezes`` of bench ``blocks`` at every corner (design note on the
       voltage-scaling ramp at ff).

Review of the fine tuning
-------------------------

These cases came from the ring's sweeps at the corners and the crossings of the ranges, and
from the plan's review of the trim's count budget.

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 42 40

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With the equalizers behind ideal resistors, every band peaked inside or above the
       window and fell towards vdd: 0.45% at tt, 1.4% at ss and 7.9% with fast passives at
       ss, where the resistors passed 1.4 times the corner's current into the weakest ring.
       A loop pushed past the peak sees its gain change sign and drives vctrl to the rail.
     - high
     - Each equalizer sits behind a PMOS limiter with its gate at vss, which caps the
       pair's conductance at a share of the ring's own drive, below the conductance at
       which the ring's frequency peaks (a quarter of its supply current in mS at every
       corner). No resistor sets the equalizer current.
     - Row ``ring_fall`` of bench ``ring`` at every corner, over the bands of all eleven
       channels and bands 0, 15 and 31, and at all ten points of ``make crossings`` on
       commit bf82fb5 (0.080% at most); the logic bench's case
       "vctrl pushed to vdd, relock" for a loop that reaches the top anyway (design note on
       the equalizers behind PMOS limiters).
   * - F2
     - The trim infers the gain from the chord between the outer taps. Closer taps cost
       ±6.9% in counts at ff and N = 10, and a longer count takes ss to 2.25 µs, so the
       local gain must lie within 6% of the chord wherever a channel can lock. The ring's
       gain swings by ±20% within 60 mV, the sum of three staggered onsets, and the search's
       tie rule puts lock points from 0.28 to 0.40 V at tt.
     - high
     - Not mended. Three recorded attempts (three limited pairs, long bare equalizers, one
       limited pair beside a bare one) left the gain within 18% to 24% of the chord at the
       lock points, or flat to 8% to 22% at a gain that saturates the pump code; the built
       cell with 0.80 fF reads 14.5% to 19.8% (``.ci/run`` of commit bf82fb5).
     - Row ``trim_gain_error`` of bench ``ring`` at every corner, from the deck's gain over
       10 mV either side of each channel's lock point, and at the ten points of ``make
       crossings`` on commit bf82fb5 (12.9% to 24.8%); it stands in ``signoff/pending``.
   * - F3
     - The ring deck read four cycles inside the ring's start-up settling, 0.4% to 0.9% low
       and in steps of 0.13% where its window moved by a cycle, which fed the gain figures
       and the model's ring table.
     - medium
     - One staircase transient a band, each point read after 20 expected periods of
       run-in and two of settling (40 and three at first; the shorter run reads within
       0.04% at tt and 0.07% at ff for 22% less CPU time).
     - Every ring figure of benches ``ring``, ``bands``, ``blocks`` and ``loop``; the dense
       sweeps of the design note on the equalizers.
   * - F4
     - At the crossings the supply table's deck at ss, 0.665 V and -40 °C held too few
       cycles, and the divider deck tied its counter's enables and the divider's setting to
       ideal sources.
     - medium
     - The supply table sizes each supply's decks from a probe at that supply; the divider
       deck feeds those inputs through 1 kΩ, as the core deck does, with the counter held
       cleared.
     - Bench blocks' supply table and bench divider at all ten points of ``make
       crossings`` on commit bf82fb5, the supply table at ss, 0.665 V and -40 °C with the
       pump deck's finer both-on sweep (design note on the pump deck at the cold drooped
       supply).
   * - F5
     - With the equalizers behind PMOS limiters the top of every band is slower, and with a
       1.12 fF fixed load and every wire load doubled at ss band 0 held 5.0 GHz, so that
       channel had no faster neighbour. The ring also followed the supply more, and the
       filter's half share gave a tracking ratio of 1.57 at ff.
     - medium
     - The fixed load is 0.80 fF (band 0 reaches 5.99 GHz at ss with doubled wire loads),
       the ring noise deck sets its equalizers' inner nodes at mid-rail, where Newton had
       accepted a frozen point at -2.2 kV, and the filter's supply share is an eighth.
     - Rows ``end_channels_inner_wire2`` and ``range_high_wire2`` of bench ``bands`` and
       ``droop_tracking_ratio`` of bench droop, met at tt, ss and ff in the ``.ci/run`` of
       commit 8a2295a (1.223, 1.073 and 1.443); bench blocks' ring noise at every corner
       (design notes on doubled wire loads, on the ring noise bench's equalizer nodes and
       on the filter's droop share).
   * - F6
     - The voltage-scaling ramp from 0.735 to 0.665 V needs about 18% of fine span on one
       side of the lock point at ff; the limited pairs leave 12% to 16%, and on the drooped
       supply band 17 at ff reaches only about 4.5 GHz below the pump's compliance. At ss
       the same ramp passes the compliance by up to 13 mV at the ends of the supply.
     - medium
     - Not mended: a faster band once the supply has fallen needs a band move while locked,
       which is not built; four cells were run (design note on the equalizers behind PMOS
       limiters).
     - Rows ``ramp_freezes`` (10 at ff) and ``droop_cases`` (2 at ss and ff) of bench
       ``blocks`` in the ``.ci/run`` of commit bf82fb5, and at the points of ``make
       crossings`` on that commit (``ramp_freezes`` 2 to 13 at every ff point and at two ss
       points, ``droop_cases`` 2 at nine points); both stand in ``signoff/pending``.
   * - F7
     - At ff, 0.665 V and -40 °C the ring's band step is wide against its window: in the
       model's neighbour case of channel 10, band 16 locks at 0.499 V, above the window's
       top of 0.465 V, where the ring gains 1.13 GHz/V and the pump code stands at 31, so
       the crossover is 4.28 MHz and the phase margin 47.7°; the neighbour case of
       channel 0 locks band 23 at 0.221 V, at 1.16 GHz/V and 6.59 MHz (``make crossings``
       on commit bf82fb5).
     - high
     - Not mended; no attempt recorded. It shares its cause with F6, the fine span left
       around the lock points at the cold low-supply ff ring.
     - Rows ``loop_bw_low`` and ``phase_margin`` of bench ``blocks`` at that point of
       ``make crossings`` on commit bf82fb5; listed in ``signoff/pending`` as
       ``crossing-ff-cold-low-neighbour``.
   * - F8
     - The ring deck sized every band from a geometric series of band 0's and band 31's
       periods, which the binary bands exceed by up to 19% at ss, so a mid band's reads
       ran into the next point's ramp and its last point ran out of edges (bench blocks'
       ring gain check at ss, 0.665 V, -40 °C in ``make crossings`` on commit d6d8ea7).
       At ff, 0.665 V, -40 °C the ring noise deck accepted a frozen point with vctrl at
       -15 kV.
     - medium
     - A second probe measures every fourth band, and each band's period is interpolated
       between probed bands; the noise deck sets nodesets on vctrl and en.
     - Every ring figure of benches ``ring``, ``bands``, ``blocks`` and ``loop`` (the
       trim's gain error at ss moved from 15.5% to 14.5% in the ``.ci/run`` of commit
       bf82fb5); bench blocks in ``make crossings`` on that commit, and again at ss,
       0.665 V, -40 °C on commit 74fa080, whose noise deck starts each operating point
       with gmin stepping (design notes on the ring deck's expected periods and on the ring
       noise bench's equalizer nodes; ``crossing-noise-passives`` in ``signoff/pending``).

Review of the band hand-over in lock
------------------------------------

These cases came from the plan's section on holding lock over the supply range, worked
through before the hand-over was built. The rest of that round's findings (H1 to H3 and H5
to H8) concern the hand-over's sequence and get their rows with the logic that they shape.

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 42 40

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H4
     - A high threshold at 0.68 of vdd lies at 0.45 to 0.50 V, where the ring's S-curve at
       ff gains about 0.38/V against a trimmed chord of 0.7 to 1.1/V. The voltage-scaling
       ramp's lag there exceeds the 118 ps that sets late, so the loop freezes before a
       hand-over starts, and the crossover with the trimmed pump code falls to 3.4 to
       7.0 MHz.
     - high
     - The thresholds are fixed fractions of vdd (0.31 and 0.67) made by the window
       comparators' own string, with v_lo at 0.20 V or above and v_hi 50 mV inside the
       pump's compliance at ss and 0.665 V. The curve between them is to be straight to
       within 10% of its chord. Not met yet: the built ring's gain lies 27.6% to 40.9% off
       its chord between the thresholds, and two redesigns of the equalizer drive (ten
       staggered limited pairs, and gates on device-shifted copies of vctrl) came nearer
       (8.3% to 14.7% on four bands with the shifted taps) but missed 10% on some bands,
       and the staggered pairs broke ``ring_fall`` (design notes on the staggered onsets and
       on the shifted taps).
     - Row ``window_gain_error`` of bench ``ring`` at every corner and both ends of the
       supply, listed in ``signoff/pending``; rows ``window_threshold_error`` and
       ``window_current`` of bench ``window`` for the comparators. The model's crossover
       and phase margin at the thresholds come with the hand-over.
   * - H9
     - At 0.735 V the window between the thresholds is 41 mV narrower than the control
       window in which the overlap rule was checked, so a landing can sit only 0.8% to
       2.7% inside it and hand back on a reversal of 11 to 19 mV.
     - medium
     - Every band's span between the thresholds is held to its larger neighbouring step
       plus 6%, at both ends of the supply.
     - Row ``window_span_margin`` of bench ``ring`` at every corner and at 0.665 and
       0.735 V: least margin 11.3% at tt, 13.3% at ss and 7.5% at ff, each at 0.665 V in
       band 16 (bench ring alone on commit e3937c8 at tt, its window sweeps alone at ss and
       ff).
