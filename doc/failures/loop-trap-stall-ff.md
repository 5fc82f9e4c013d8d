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
