# Model ring curve too coarse for the local gain

The model's ring curve was a monotone cubic through seven points a band: the rails, the window ends and the three taps. At the tt lock point of channel 10 (band 6, 0.363 V) it gave 5.51 GHz/V, where the ring bench's fine sweep gives 4.99 GHz/V. At ss it gave 6.19 against 5.83 GHz/V. The crossover scales with the local gain, so the model's bandwidth rows ran about 10% high at tt and 6% at ss, and its phase step ran ahead of the transistors'.

## What the sweeps show

We ran the ring deck through bench_ring.sweep at tt for bands 6, 12 and 18, from 0.15 to 0.55 V in 10 mV steps. The local gain is not smooth between the taps. In band 6 it rises to 5.7 GHz/V at 0.24 V, dips to 5.3, peaks again at 5.8 GHz/V near 0.29 V, falls to 4.5 GHz/V at 0.33 V and climbs to 6.3 GHz/V at 0.45 V. Bands 12 and 18 show the same shape scaled by their frequency. The shape was not traced to a device of the ring. The lock points of channels 0 to 10 lie between 0.295 and 0.427 V at tt, inside that region.

We resampled the dense sweep on candidate grids and took the worst difference between the curve's gain and a ±10 mV difference of the sweep, over 0.27 to 0.45 V:

| Grid between the taps | Points | Secant-mean tangents | Spline tangents |
|---|---|---|---|
| taps only (as built) | 7 | 18.4% | 18.3% |
| taps and midpoints | 9 | 10.1% | 8.3% |
| vdd/18 steps | 11 | 4.4% | 4.0% |
| vdd/30 steps | 15 | 2.8% | 2.4% |
| vdd/36 steps | 17 | 2.6% | 1.7% |
| vdd/48 steps | 21 | 2.6% | 2.0% |

The secant-mean tangents stop improving near 2.6% because they are of lower order, while spline tangents follow a smooth curve to fourth order.

## Fix

- The grid (scripts/model_params.py, `ring_grid`) keeps the rails and the window ends and steps by vdd/36 across the window. A step within half a step of a window end is left out. That gives 19 points at tt and ff and 17 at ss. The taps and the window ends stay grid points, so bench_ring still takes its window figures from the table.
- The model takes the grid's length from `ring_vctrl_v` (up to 32 points), so a parameter file on the old seven points still loads.
- The tangents are those of a natural cubic spline, then limited as Fritsch and Carlson do so that every interval stays monotone.
- scripts/ring_gain.py runs the ring deck at each distinct band and lock point of the model's channel sweep, at the lock point and 10 mV either side, and prints the worst difference of the model's gain from that local gain (`ring_gain_error_pct`) and the channel, band and vctrl where it lies. Bench blocks runs it after the model's sweep.

The ring table costs one transient a band and point, about 1.2 s each. A table of 17 points took 661 s of CPU at ff (bench loop, one process), so the 19 points at tt and ff cost about 740 s, against about 270 s for seven points. Each table adds about 470 s of CPU, or about 235 s of wall time on the bench's two processes, and bench blocks and bench loop each make one table a corner. The gain check adds three transients a lock point, 22 lock points and about 90 s of CPU a corner.

## Results

Bench loop calibrations (`measure.py loop --calibration-only`, with the ring table run on one process), then `model_run.py sweep` and `ring_gain.py` on each folder. At ss the first grid and the final one are the same. At tt and ff the calibration ran on a first grid of 17 points, whose steps stopped at the taps, and the two steps added beyond the taps were run alone and merged into its table (build/run/tt19 and build/run/ff19):

| Corner | Run folder | Points | Lock points | Worst difference | Where (channel, band, vctrl) | Model / bench gain (GHz/V) |
|---|---|---|---|---|---|---|
| tt | build/run/tt19 | 19 | 22 | 1.9% | 10, 5, 0.307 V | 5.51 / 5.41 |
| ss | build/run/cal_ss | 17 | 22 | 2.1% | 9, 0, 0.309 V | 5.61 / 5.73 |
| ff | build/run/ff19 | 19 | 22 | 1.9% | 9, 16, 0.263 V | 3.79 / 3.72 |

On the first grid the worst at ff was 2.9% at the same lock point, which lies in the step just above the low tap, next to the 45 mV interval from the window end. That is why the steps now run across the whole window.

At channel 10 the model's gain is now 4.84 GHz/V at tt and 5.71 GHz/V at ss, against 5.47 and 6.03 GHz/V on the seven points. The model's channel sweep gives crossovers of 8.14 to 10.81 MHz at tt, 8.75 to 11.09 MHz at ss and 8.11 to 11.95 MHz at ff, with a least phase margin of 55.6°, at the trim constant of 174.
