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

- The grid (scripts/model_params.py, `ring_grid`) keeps the rails and the window ends and steps by vdd/36 from the low tap to the high tap, 17 points at every corner. The taps and the window ends stay grid points, so bench_ring still takes its window figures from the table. A step that falls within 1 mV of a window end is left out, which happens only near 0.6 V.
- The model takes the grid's length from `ring_vctrl_v` (up to 32 points), so a parameter file on the old seven points still loads.
- The tangents are those of a natural cubic spline, then limited as Fritsch and Carlson do so that every interval stays monotone.
- scripts/ring_gain.py runs the ring deck at each distinct band and lock point of the model's channel sweep, at the lock point and 10 mV either side, and prints the worst difference of the model's gain from that local gain (`ring_gain_error_pct`) and the channel, band and vctrl where it lies. Bench blocks runs it after the model's sweep.

The ring table costs one transient a band and point, about 1.2 s each. A 17-point table took 661 s of CPU at ff (bench loop, one process), against about 270 s for seven points, so each table adds about 390 s of CPU, or 195 s with the bench's two processes. Bench blocks and bench loop each make one table a corner. The gain check adds 3 transients a lock point (22 to 24 points a corner, about 90 s of CPU).

## Results

Bench loop calibrations on the new grid (`measure.py loop --calibration-only`, with the ring table run on one process), then `model_run.py sweep` and `ring_gain.py` on each folder:

| Corner | Run folder | Lock points | Worst difference | Where (channel, band, vctrl) | Model / bench gain (GHz/V) |
|---|---|---|---|---|---|
| tt | build/run/cal_tt | 22 | 1.9% | 10, 5, 0.307 V | 5.51 / 5.41 |

At channel 10 the model's gain at tt is now 4.84 GHz/V, against 5.47 GHz/V on the seven points.
