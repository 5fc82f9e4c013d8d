# Loop run stalled at ff during ring start

In a CI run at ff, the second free-running run of the core stopped at 2.28 ns with "timestep too small" on clk_out. The deck was then run again at a 2 ps step limit, and the ff lock run took 31.5 minutes against 18 at tt and ss.

The same deck at the same preset (0.38828 V) stopped again at 2.282 ns on clk_out. A sweep of the preset over 0.3850 to 0.3890 V in 0.2 mV steps, each run to 3.5 ns, stopped in 5 of 21 runs, every one between 2.282 and 2.286 ns.

## Cause

The stall comes as the buffer makes its first edges. The 200 ps supply ramp lifts the coupling nodes to about 0.69 V through the coupling capacitors, and they slew back to the slicer threshold through the 100 kOhm feedback at about 0.2 V/ns while the bias generator brings the tail current up. The buffer's first output edge comes near 2.0 ns, 1.7 ns after ring_en.

The second and third stages and clk_out switch in 6 to 8 ps, and ngspice crossed each of those edges in single 4 ps steps. The charge of those nodes is below the default charge tolerance of 10 fC, so the truncation-error test never shortened a step there. Plain trap then overshot the rail on clk_out by 14 mV and rang around it from step to step, and at the stall Newton failed on clk_out at every step size down to 5e-24 s.

The start order is not the whole cause. With ring_en moved to 4 ns, after the coupling nodes and the tail had settled, 13 presets from 0.380 to 0.410 V ran through, but 0.38828 V stopped at 4.37 ns, on the ring's second edge. Before the ring starts, the slicers sit at their self-biased threshold and the cross-coupled stages are barely resolved, as in the product, so the first edges are regenerative in any start order.

## Fix

The loop deck sets a charge tolerance of 1 fC, so the truncation-error test shortens the steps at the output edges, and xmu = 0.49, which damps the trap ringing. The step limit stays 4 ps at every corner, and a timestep abort now fails the run instead of repeating it at 2 ps.

| Runs at 4 ps (schematic) | Presets | Stalled |
|---|---|---|
| ff, first deck, plain trap, to 3.5 ns | 21, 0.3850 to 0.3890 V | 5 |
| ff, first deck, xmu 0.49 | the same 21 | 0 |
| ff, first deck, charge tolerance 0.1 fC | the same 21 | 0 |
| ff, final start, xmu 0.49 alone, to 3.6 ns | 31, 0.380 to 0.410 V | 2 |
| ff, final deck, to 3.6 ns | the same 31 | 0 |
| tt, ss and ff, final start, xmu 0.49 alone, pump disabled, to 5 ns | 16 a corner, 4 mV around the lock point | 0 |

The damping alone left 2 stalls in 31 (at 2.89 and 3.05 ns, on clk_out), and a third at 0.403 V in the first free-running run at ff. The tolerance of 1 fC adds about 1% to the steps. In a run at ff with both, 26 steps after 2.5 ns were shorter than the limit, at a median of 6 ps from an edge of clk_out, against one such step with the damping alone. A tolerance of 0.1 fC also ran the first 21 presets, but it took 24% more steps in steady running.

The damping also moves the ring's simulated frequency toward the fine-step answer. With the first deck at ff and a preset of 0.403 V, the output over 4 to 9 ns ran at 5.06100 GHz with plain trap at 4 ps, 5.06794 GHz with xmu 0.49 and 5.06689 GHz with plain trap at 1 ps.

## Run time

Slices of 5 ns at the 4 ps limit, schematic, on a shared 8-core machine with other benches running:

| Corner | Steps | CPU time | First deck, same slice |
|---|---|---|---|
| tt | 1273 | 41.8 s | 1273 steps, 44.8 s wall |
| ss | 1273 | 48.7 s | not run |
| ff | 1286 | 48.7 s | 1288 steps, 50.3 s wall |

The full 250 ns lock runs on that machine took 63270 steps and 37.5 CPU minutes at tt and 64703 steps and 43.2 CPU minutes at ff, both at the 4 ps limit. The CI run of commit 9e36f6c took 18.4 minutes for 63240 steps at tt, so this machine ran about twice as slow, and the ff lock run would take about 21 minutes in CI against 31.5 at 2 ps.

## A second stall: NaN in a device evaluation

The CI run of commit 408b887 failed at ff: the lock run (band 17, pump code 19, preset 0.386103 V, first reference edge at 13.5735 ns) stopped at 17.7007 ns with "timestep too small" on clk_out, with the charge tolerance and damping above in place. The same deck at the same parameters, run to 19 ns on its own, stopped at the same time, so the stall is repeatable and not a matter of machine load.

These runs of that deck, each to 19 ns or less, show what it is:

| Run | Result |
|---|---|
| as in CI, 4 ps | stops at 17.7007 ns |
| charge tolerance 0.1 fC | runs through, 6027 points |
| step limit 3.9 ps | runs through, 5010 points |
| reltol 5e-4 | runs through, 5213 points |
| gear integration, 4 ps | stops at 2.8978 ns |
| gear, with itl4 = 40, vntol = 10 µV, abstol = 0.1 nA, or both of the first two | each stops at 2.8978 ns |
| gear, with `set ngdebug` | "non-convergence, node clk_out is nan" at every step cut |
| gear, 1 MOhm from clk_out to vdd/2 | stops at 2.8977 ns |

With ngdebug, ngspice reports the solution as NaN at every step size down to 5e-24 s. ngspice names the first NaN node in its list, which is clk_out, so the node named in the message does not locate the fault. A device evaluation returns NaN there, and more Newton iterations or looser tolerances do not help. A leak on clk_out does not help either. The point where it happens moves with the step sequence, so a slightly different step limit runs through. At 2.9 ns in the gear run, the divider's first clock edges were driving its floating stack nodes to -0.1 V and the prescaler's boosted node to 0.82 V. Neither is out of the ordinary for those nodes, and the failing device was not found.

## Second fix

A loop deck run that stops on a timestep abort is run again at 3.9 ps, and then at 3.8 ps. Any other failure, or an abort at all three limits, fails the bench. The log of each stalled run is kept beside the deck. Bench loop prints `deck_stalls`, the number of runs that were repeated, and `step_limit_ps`, the lock run's limit. The lock run starts at the limit of the last free-running run, whose history it shares. If it then has to move to another limit, its first divider edge can shift from the free-running run's by a fraction of a picosecond, against the reference's 100 ps advance.

In the bench loop run at ff on 2026-12-22, with the bias preset and trim constant of that day (band 17, pump code 21), the lock run stopped at 105.8 ns at 4 ps. It ran through at 3.9 ps in 66,276 steps, and the bench took 46 minutes against 29 at tt. The runs at tt and ss did not stall. Since about one ff lock run in two has stalled, the loop bench's time-out was raised to 150 minutes, which leaves room for two repeated lock runs.

## The re-centred ring

On the re-centred ring (band 18, pump code 20, preset 0.393266 V at ff), the lock run stopped at 141.8 ns at 4 ps, at 45.8 ns at 3.9 ps and at 1.88 ns at 3.8 ps, and ran through at 3.7 ps, in bench loop at ff on 2026-12-23. A run of the same deck at 3.6 ps stopped at 13.94 ns. The limits are now tried in the order 4, 3.7, 3.9 and 3.8 ps.

These runs of that deck were made to look for a cure. Each was cut short near its stall, so each costs seconds to a minute and a half.

| Run | Result |
|---|---|
| 3.8 ps, to 2.5 ns | stops at 1.8787 ns, repeatably |
| 3.8 ps with `rshunt = 1e10`, with xmu 0.45, or with the buffer's balance dummies taken out | each runs to 2.5 ns |
| 3.6 ps, to 15 ns | stops at 13.9371 ns |
| 3.6 ps with `rshunt = 1e10` | stops at 13.9373 ns |

The first three changes only move the step sequence, because the 3.6 ps stall survives the shunt. At the last point accepted before the 3.6 ps stall, every node lies within the rails but two, the divider's stack node `hd_y` at -0.13 V and the prescaler's `b2_x` at -0.09 V. The failing device was again not found, and a run that stalls still costs its partial run before the retry.

## A third stall: the dummy gates' internal nodes

In bench loop at ff on commit 030651f (band 17, pump code 18, ring gain 4.027 GHz/V), the first free-running run stopped at 4 ps at 1.88 ns, right after ngspice warned "singular matrix: check node n.xcore.xbuf.nbalance_up#di", and the lock run (preset 0.291507 V, first reference edge at 13.7790 ns) stopped at 4 ps at 13.9411 ns with "trouble with node ref_clk" and no warning. Both repeated at the same time when run again. The node in the warning is the internal drain node of one of the buffer's balance dummies. Those dummies, and the ring's six dummy loads (nd1_p to nd3_n), were MOS devices with drain, source and bulk all on one rail, kept for their gate charge alone. Their internal drain and source nodes reach the rail only through the device model's own series and junction terms, with the junctions at zero bias; why the matrix goes singular there at ff and -40 °C was not traced further.

These runs of the ff lock deck of that bench, each to 20 ns, over 12 presets from 0.290007 to 0.293307 V in 0.3 mV steps, show what the dummies do. Each was run once, on 2026-12-24 and 2026-12-25, on commit 030651f and on that commit with the change below.

| Run | Presets | Stalled |
|---|---|---|
| MOS dummies, 4 ps | 12 | 10, near 1.88, 13.94 and 17.9 ns |
| MOS dummies, 3.7 ps | 12 | 2 |
| MOS dummies, 4 ps, 5 fF more on ref_clk | 5 | 5 |
| MOS dummies, 4 ps, `.option cshunt = 1e-18` or `rshunt = 1e12` | stalled presets | still stalled |
| capacitors, 4 ps | 12 | 3 |
| capacitors, 3.7 ps | 6 (cut short) | 1 |

The capacitor runs used the first values of the change below, which followed cscale (0.135 fF and 1.23 fF at ff). In runs with the MOS dummies and `set ngdebug`, the stalls were NaN iterates ("node clk_out is nan") at the buffer's first edges near 1.9 ns and at the PFD's reset after a reference edge, as in the second stall above.

## Third fix

The six ring dummies are capacitors of 0.15 fF and the buffer's balance dummies one capacitor of 1.37 fF, the gate charge of the devices that they stand for over the swing at tt. They do not follow the passives' spread; the gate's charge is 13% less at ss and 19% more at ff, about 0.02 fF on a ring node and 0.2 fF on the buffer's third stage, which they leave out. The warning on the dummies' nodes is gone, and at 4 ps the stalls fell from 10 to 3 of the 12 presets. The three that remain were not located.

The dummies were not the whole cause. In bench loop at ff on commit 54acaa6, which has the capacitors (band 17, pump code 18, preset 0.289777 V, first reference edge at 13.7781 ns), the lock run stopped at 4 ps at 45.8418 ns, after the same warning on a node of the divider's first counter flop (`n.xcore.xdiv.xcount0.nmn_qn#t`, which carries the voltage of that device's drain, the flop's dynamic node qn), and at 3.7 ps at 21.8418 ns, with "trouble with node ref_clk" and no warning. Both lie 63.7 ps after a reference edge. The 3.7 ps deck, run again to 21.86 ns with every node saved, stopped at the same time, and its last accepted step is the one in which the PFD's reset lands: resetb falls from 0.35 to 0.03 V and both flops' outputs from 0.65 to 0.32 V in one 3.7 ps step. At the last accepted point no node lay outside the rails by more than 0.15 V, and over the last eight points no node swung back and forth by more than 1 mV a step. One nmos_rvt and one pmos_rvt held by sources at ff and -40 °C gave NaN only with -10 kV on the drain, over -10 kV to 10 kV on drain and gate and -100 to 100 V on the bulk, and the nmos_rvt gave none with its drain 0 to 1e-9 V from its source. So the NaN comes on the Newton iterates of one fast event, the PFD's reset at ff, and which reset stalls depends on the step sequence.

## Fourth fix

The limits stay 4, 3.7, 3.9 and 3.8 ps in that order of preference, but a stall no longer costs a partial run for each further limit. When the run at the first limit stops on a timestep abort, the other three start at once, each in a folder of its own beside the bench's, and the first of them in the order that runs through is kept: its files are copied into the bench's folder, and the runs after it are stopped. A run before it that stalls costs no wait, since the next is already running. The choice follows the order and not the finish, so a bench run gives the same figures however the runs share the machine. In a sign-off run the extra runs fall at the end of the spec check, where the ff lock run has the machine to itself.

In bench loop at ff on commit 46f2c6a, run alone on an idle machine on 2026-12-25 (`build/venv/bin/python scripts/measure.py loop --corner ff`), the calibration gave band 17, pump code 18 and preset 0.289777 V, as on commit 54acaa6, and the lock run stopped at 4 ps at 45.8418 ns after the warning on `n.xcore.xdiv.xcount0.nmn_qn#t`. The runs at 3.7, 3.9 and 3.8 ps then started together. The 3.7 ps run stopped at 21.8418 ns on ref_clk, as before, and the 3.9 ps run ran through and was kept, so the bench printed `deck_stalls` = 2 and `step_limit_ps` = 3.9, with a frequency error of 0.219 ppm and a phase error of 8.34 ps. The bench took 2050 s of wall time, and nothing waited on the 3.7 ps stall.

In the `.ci/run` of commit 46f2c6a the ff lock run took the same course, and the 3.8 ps run, which would have been kept only had the 3.9 ps run stalled, took a core at the bench's priority for 1384 s. The retries after the first still in the order now run at the lowest priority and are raised only when every run before them has stalled (design note on CI over its time).

## Every limit stalled with two more blocks in the core

In the `.ci/run` of commit ec867b4 the core also held the window comparators (33 devices on vctrl, enabled with ring_en) and the droop detector's long tap (35 devices on ref_clk and UP). Bench loop at ff calibrated to band 17, pump code 22 and preset 0.296826 V, and the lock run stopped at every limit: at 4 ps at 49.84 ns, at 3.7 ps at 18.17 ns, at 3.9 ps at 26.17 ns and at 3.8 ps at 94.17 ns, each with "timestep too small" on clk_out after singular-matrix warnings on internal nodes of the ring, the pump, the divider or the PFD (`n.xcore.xvco.xs1.nll_p#t`, `n.xcore.xcp.npuc1#t`, `n.xcore.xdiv.nmn_d3e#t`, `xcore.dn`), none in the new blocks. The same decks with `.option rshunt=1e12` stopped at 18.17 ns (3.7 ps, as without it) and 46.17 ns (4 ps), run alone on the deck and parameters of that run; the 3.8 and 3.9 ps runs with it had passed 57 ns when they were stopped. A deck of the window comparators alone, with the loop deck's supply ramp, ring_en edge and 4 ps limit, ran through its start at tt, ss and ff.

So a change of the deck moves the stalls rather than causing them: the set of limits that ran through the deck of commit 4de36f0 (stalling at 4 ps at 109.8 ns and running at 3.7 ps, in the runs of commits bf82fb5 and 06b6c60) did not run through this one. The core went back to the deck of commit 4de36f0, and the two blocks wait outside it until the stall itself is cured, which the note's earlier sections place on the Newton iterates of fast events at ff and -40 °C.
