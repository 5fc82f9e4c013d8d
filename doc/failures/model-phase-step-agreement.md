# Model phase step disagrees with the transistor lock run

Bench loop compares the model's response to the 100 ps phase step of the transistor lock run. We compared them on the lock run at tt made at 07:00 on the circuits of commit ae3499d (band 7, pump code 15, 4 ps step limit), with the model parameters of a bench loop calibration run at tt on the same tree. Each figure is taken on the response less its mean over the last 20 cycles.

| Figure | Transistors | Model |
|---|---|---|
| step (ps) | 99.8 | 99.8 |
| peak, step plus overshoot (ps) | 105.9 | 110.4 |
| time to peak (ns) | 68.5 | 53.0 |
| settling to 10% of the step (ns) | 34.1 | 59.5 |
| worst difference | | 74.5% |

## What the runs show

- The transistor run loses 7.8 ps in its first reference cycle, where the model gains 17 ps back. Over that cycle vctrl falls by 2.4 mV after the first PFD event, although the reference is 100 ps early, and the ring runs 2000 ppm slow. The next events raise vctrl as expected. The model has no cause for such a first event, so its response runs about one cycle ahead.
- After the first cycle the transistor loop is the more damped one. Its overshoot is 6% of the step against the model's 10.6%.
- The model's undershoot lies just outside the 10% band, so its settling time jumps from about 28 ns to 59 ns. The settling figure is ill-conditioned for a response whose overshoot is near the band.
- The model's ring gain at the lock point is 5.37 GHz/V from a monotone cubic through the seven table points, while the ring bench's fine sweep of band 7 (17 points) gives 4.86 GHz/V there. The curve has an inflection near the middle tap, which the coarse grid misses.

## Attempts

1. The model as built, started from the transistor run's first edge (phase 99.8 ps, frequency 321 ppm low over the preceding reference period): 74.5%.
2. The band 7 row of the model's table scaled about 5.0 GHz so that its slope at the lock point is the fine sweep's 4.86 GHz/V: time to peak 59.0 ns and settling 70.2 ns against 68.5 and 34.1 ns, 106%. A lower gain slows the model, but its undershoot stays outside the band.
3. The model started from the transistor run's second edge (phase 107.6 ps, frequency 2031 ppm low over the first cycle): no figure, because the model's response peaked at the end of its record. A preset with vctrl and the zero node equal does not hold the filter state that the first event leaves.

## Cause and fix

The loop deck releases the divider 10 ns after the supply ramp, while the bias generator is still settling (see the note on the loop run closing with the pump current still rising). The pump delivers 92% of its settled current at release at tt and 66% at ss, and the ring's frequency drifts with the buffer's bias, so the transistor loop starts with a lower and rising loop gain and an unsettled first cycle. The model has its settled parameters from the first event on. The fix is a transistor run that closes after the bias has settled, as the product does. A later release would cost about a fifth more CPU a corner, because every free-running run would lengthen too. Attempt 4 gets the same result by presetting the bias generator's slow node instead.

## Attempt 4: a lock run that closes with the bias settled

The deck now presets the bias generator's pbias node as well as its divider node (see the note on the loop run closed with the pump current still rising), so the pump and the buffer have their settled bias from the first nanosecond. The bench loop run at tt on 2026-12-22 (`measure.py loop --corner tt`, band 7, pump code 15, preset 0.367659 V after 4 free-running runs, 4 ps step limit, 63,276 steps) gave these figures, each on the response less its mean over the last 20 cycles:

| Figure | Transistors | Model |
|---|---|---|
| step (ps) | 100.0 | 100.0 |
| peak, step plus overshoot (ps) | 110.7 | 113.5 |
| time to peak (ns) | 57.2 | 50.6 |
| settling to 10% of the step (ns) | 77.6 | 74.4 |
| worst difference | | 11.6% |

The ring's frequency over the reference period ahead of the first edge is now -42 ppm, where it was -321 ppm. The first cycle no longer loses phase against the model, and the two responses now differ most in time to peak. The row is judged at every corner in CI.

Bench loop runs at ss and ff on the same day (`measure.py loop`, same deck) gave:

| Corner | Band, code | Time to peak, transistors / model (ns) | Settling, transistors / model (ns) | Peak, transistors / model (ps) | Worst difference |
|---|---|---|---|---|---|
| tt | 7, 15 | 57.2 / 50.6 | 77.6 / 74.4 | 110.7 / 113.5 | 11.6% |
| ss | 1, 14 | 55.7 / 38.9 | 26.3 / 47.8 | 111.8 / 111.4 | 81.6% |
| ff | 17, 21 | 50.4 / 56.4 | 82.1 / 95.6 | 110.9 / 117.8 | 16.3% |

The ff run stalled once at 4 ps (at 105.8 ns) and ran through at 3.9 ps (see the note on the loop run stalled at ff).

## What the ss run shows

At ss the model runs ahead of the transistors. Over the first reference cycle the transistors take back 9.7 ps of the step and the model 18.2 ps, and in the next cycles the transistors take back about 0.8 times as much as the model. The ring gain is not the cause. A straight line through each cycle's mean output frequency against its mean vctrl, over the first 40 cycles of the lock run, gives 5.62 GHz/V at ss against the model's 5.58 (4.90 against 5.38 at tt).

The pump's charge on a short pulse is the likely cause. On the first reference edge, with the reference 100 ps ahead, vctrl rises within 150 ps by this share of Icp × 100 ps / C2:

| Corner | Icp (µA) | C2 (pF) | Ideal step (mV) | Step in the lock run (mV) | Share |
|---|---|---|---|---|---|
| tt | 48.1 | 0.680 | 7.07 | 6.68 | 0.95 |
| ss | 46.2 | 0.748 | 6.17 | 3.92 | 0.64 |
| ff | 60.0 | 0.612 | 9.81 | 14.28 | 1.46 |

The model gives the pump its DC current for the whole of each PFD pulse, with the up and down pulses overlapping for the reset width. The transistor pump switches on and off in a time comparable to the reset pulse (66 ps at ss, 36 ps at ff), so its charge per picosecond of phase error differs from its DC current in both directions. If that holds over the whole response, the loop's effective pump current, and with it the crossover, is lower at ss and higher at ff than the model's sweep gives.

## Next step

Measure the charge per picosecond of phase error of the PFD and pump together, at the lock point, for pulses of 5 to 100 ps at each corner. Carry it into the model as the pump's gain on short pulses. Then run the channel sweep and the phase step again. The trim constant and the bandwidth rows must be judged again after that.

With the ring doubled for noise and the trim constant at 196, the .ci/run of commit 5a36966 gave 15.2% at tt, 60.5% at ss and 43.9% at ff. The doubled ring moved the lock points and pump codes at every corner, and ff now misses as well. The first-pulse step of vctrl was not measured again on the doubled ring, and the next step is unchanged.

## Attempt 5: charge per picosecond of PFD and pump

The deck benches/pump_charge_tb.sp drives the PFD through two kit-sized inverters and feeds the pump's reference from the bias generator, as in the product, with the buffer tail's diode on ibias. Vctrl sits on 1 pF behind 100 ohm from a source at the lock point (0.37 V at tt, 0.3516 V at ss and 0.3352 V at ff), and the pump code is 16. Ref rises every 4 ns. In every other period div trails or precedes it by 5, 10, 20, 50 or 100 ps, and each such period is followed by one at zero offset. The charge of a period is the integral of the source current over 4 ns from 1 ns ahead of its ref edge. Icp is measured in the same deck, with up held on alone for 12 ns and read over its last 4 ns, and dn is read the same way over its last 1 ns of 2.5 ns. The runs use trap with a fixed step limit of 0.5 ps (238,584 points).

Each corner was run once on the circuits of commit 92a4285, on 2026-12-23, with `build/venv/bin/python scripts/spicerun.py benches/pump_charge_tb.sp --corner X --folder build/pump_charge/X`, with X set to tt, ss and ff. The runs took 478 s at tt, 449 s at ss and 474 s at ff. The charge was fitted as Q = Icp (g dt + q0) by least squares over the ten offsets of 5 to 100 ps each way. The share is Q / (Icp dt), given for the reference early and late:

| Corner | Icp, up / dn (µA) | g | q0 (ps) | Share at 5 ps | Share at 20 ps | Share at 100 ps |
|---|---|---|---|---|---|---|
| tt | 51.01 / 50.94 | 1.019 | -1.48 | 0.69 / 1.41 | 0.95 / 1.11 | 1.01 / 1.03 |
| ss | 41.12 / 40.97 | 1.015 | -0.53 | 0.90 / 1.21 | 1.01 / 1.06 | 1.01 / 1.02 |
| ff | 66.38 / 66.16 | 1.020 | -2.88 | 0.39 / 1.70 | 0.87 / 1.18 | 1.00 / 1.04 |

The residuals of the fit are under 0.8 ps at every corner. Over 5 to 20 ps alone g is 1.035 at tt, 1.037 at ss and 1.028 at ff.

### What attempt 5 shows

- The charge per picosecond of phase error is within 2% of Icp at every corner, and within 4% on pulses of 20 ps or less. The charge per event of the PFD and pump does not account for the first-pulse shares of 0.64 at ss and 1.46 at ff.
- The spread of the short-pulse shares between early and late offsets comes from q0, a net down charge at zero offset, which moves only the static phase. With q0 taken off, the shares at 5 ps lie between 0.97 and 1.12.
- The zero-offset period after each event carries at most 0.015 fC more than a plain zero-offset period, 0.2% of a 100 ps event, so the dump node's settling is negligible here.
- The pump current itself differs from the model's. The model's pump table comes from the pump bench, which feeds an ideal 10 µA reference and gives 50.10, 50.28 and 50.09 µA at code 16 (the figures of the .ci/run of commit 5a36966). The bias generator's reference is vdd/2 over a resistor that spreads with rscale, and the bias bench gives 10.17, 8.13 and 13.3 µA. The pump current with that reference is 1.018, 0.818 and 1.325 times the model's at tt, ss and ff.
- The Icp of the first-pulse table above is the model's current. Against the product's current the shares become 0.93 at tt, 0.78 at ss and 1.10 at ff. This bench does not explain that remainder.

### Crossover with the measured gain

For this filter the crossover scales roughly with the pump current, so each sweep range below is the sweep's range times the factor:

| Corner | Sweep today (MHz) | g | Times g (MHz) | Product current over model | Times both (MHz) |
|---|---|---|---|---|---|
| tt | 10.30 to 11.43 | 1.019 | 10.49 to 11.64 | 1.018 | 10.68 to 11.86 |
| ss | 12.31 to 13.75 | 1.015 | 12.49 to 13.96 | 0.818 | 10.22 to 11.41 |
| ff | 7.21 to 10.21 | 1.020 | 7.35 to 10.41 | 1.325 | 9.74 to 13.80 |

With g alone the spread over the corners is 7.35 to 13.96 MHz, a ratio of 1.90 against the window's 2.0. The top at ss sits 0.3% under 14 MHz, and one trim constant could still hold every corner, near 192 with 2.6% margin at each end.

With the product's pump current as well, the spread is 9.74 to 13.80 MHz, a ratio of 1.42, and ff sets both ends. The current then tracks the filter resistor as the bias generator intends, which removes the tilt of today's sweep, high at ss and low at ff. One constant near 167 (196 × 0.854) would place every corner at 8.3 to 11.8 MHz, about 19% inside each limit. These figures are scalings of the sweep, not sweeps. The code rounding and the phase margin at a new constant must come from the model's channel sweep.

The model was not changed. The next step is a model whose pump table carries the bias generator's reference at each corner, by scaling it with the bias bench's iref or by feeding the pump bench from the bias generator, and then the channel sweep, the phase step and the trim constant again. The gain g can be carried with it, but it moves the crossover by 2% at most.

Attempt 6, the model's pump currents scaled by the bias generator's reference, is in the note on the model pump's reference.

## Attempt 7: the comparison on the first crossing of the final value

The worst of peak, time to peak and settling time jumped with the sampling of a flat peak and with an overshoot near the 10% band. The figure is now the worst of three terms, each taken on the responses less their mean over the last 20 cycles:

- the peak's difference, as a share of the transistors' peak
- the difference of the time at which each response first reaches its final value, interpolated between the two cycles around that crossing, as a share of the transistors' time
- the largest difference between the two responses cycle by cycle, as a share of the step

Time to peak and settling time are printed beside them and not judged. A response that still lies outside 10% of the step over its last 20 cycles fails, as does one that never reaches its final value.

We ran bench loop at tt, ss and ff on the circuits of commit c9b51c2 (`measure.py loop --corner X --folder build/run/loop_X`). Every run kept the band and pump code of the .ci/run of commit 996baeb:

| Corner | Band, code | Step limit (ps) | Steps | Crossing (ns) | Peak (ps) | Time to peak (ns) | Settling (ns) |
|---|---|---|---|---|---|---|---|
| tt | 6, 13 | 4 | 63,272 | 33.9 | 110.8 | 62.2 | 82.8 |
| ss | 0, 11 | 4 | 63,243 | 37.2 | 111.2 | 63.1 | 29.8 |
| ff | 16, 18 | 3.9 | 66,291 | 26.4 | 109.1 | 49.6 | 76.2 |

The ff run stalled four times in its free-running runs, at 4 and 3.9 ps, and its lock run ran through at 3.9 ps. The model of commit c9b51c2 (seven ring points a band, secant-mean tangents), run on the parameter files of the tt and ss runs, gave:

| Corner | Crossing (ns) | Peak (ps) | Time to peak (ns) | Terms: peak, crossing, cycle | Figure |
|---|---|---|---|---|---|
| tt | 27.8 | 113.5 | 53.4 | 2.5%, 17.9%, 10.1% | 17.9% |
| ss | 30.0 | 111.5 | 53.4 | 0.3%, 19.2%, 14.7% | 19.2% |

The old figure of the same ss run was 119.3%. At tt and ss both times to peak are within 0.1 ns of those of the .ci/run of commit 996baeb. At ff the transistors peak at 49.6 ns against 56.0 ns in that run, on a peak whose two top cycles differ by 0.07 ps. The model is still ahead by 14% at tt and 15% at ss.

## Attempt 8: the ring's local gain at the lock points

The model's ring curve now has 17 to 19 points a band with spline tangents, and its gain lies within 3% of the ring deck's at every lock point of the channel sweep (see the note on the model's ring curve). The parameter files came from bench loop calibrations on the new grid (build/run/cal_tt and build/run/cal_ss), and at tt and ff from the tables of build/run/cal_tt and build/run/loop_ff with the two added grid points run alone and merged in (build/run/tt19 and build/run/ff19). The model started at its own lock point for the transistors' first frequency:

| Corner | Model gain (GHz/V) | Crossing (ns) | Peak (ps) | Time to peak (ns) | Terms: peak, crossing, cycle | Figure |
|---|---|---|---|---|---|---|
| tt | 4.84 | 31.5 | 114.4 | 60.6 | 3.3%, 7.1%, 3.4% | 7.1% |
| ss | 5.71 | 32.5 | 111.9 | 58.5 | 0.6%, 12.6%, 10.8% | 12.6% |
| ff | 3.45 | 30.5 | 119.9 | 61.5 | 9.9%, 15.3%, 11.5% | 15.3% |

The time to peak is now within 3% at tt and 7% at ss, but the model lags by 24% at ff. The model's lock point at ff is 0.328 V, while the core locks at 0.305 V. Its curve runs 1.7% slow against the core's there, because the ring bench loads the ring with a copy of the buffer's input alone, and the preset needed four free-running runs from 17,800 ppm. The gain swings by about 20% over those 23 mV, so the model's loop ran on the wrong gain.

## Attempt 9: the model started at the core's lock point

The model's step now takes the transistor run's vctrl at its first reference edge as well (step_vctrl0_v). The band's curve is scaled so that it passes the transistors' first frequency there, by 1.0046 at tt, 1.0088 at ss and 1.0177 at ff, and the model's loop then runs on the ring's gain at the core's own lock point. On the same runs and parameter files:

| Corner | Crossing (ns) | Peak (ps) | Time to peak (ns) | Settling (ns) | Terms: peak, crossing, cycle | Figure |
|---|---|---|---|---|---|---|
| tt | 31.8 | 114.5 | 61.2 | 90.9 | 3.4%, 6.2%, 2.8% | 6.2% |
| ss | 32.5 | 111.9 | 58.6 | 70.1 | 0.6%, 12.6%, 10.7% | 12.6% |
| ff | 25.7 | 117.8 | 52.0 | 89.5 | 7.9%, 2.6%, 5.1% | 7.9% |

Model agreement is met at every corner, and the model's time to peak lies within 10% of the transistors' (-1.5% at tt, -7.2% at ss, +4.9% at ff). These figures were evaluated on the saved transistor runs with the model side alone. The row has not been run in CI on this model.

What remains:

- At ss the model takes back 13.1 ps in the first reference cycle where the transistors take back 7.1 ps. In the transistor run vctrl steps by 2.3 mV on the first event (3.1 mV at its top), against 4.4 mV that the model's pump current (32.7 µA for 99.8 ps) gives on C2. At tt it steps by 5.9 mV. The pump charge bench of attempt 5 (at code 16) does not show that shortfall. The ring's load on vctrl is not the cause either: two copies of the ring running in one transient, one with a 10 mV step on vctrl, differ in input charge by 3.9 fF at ss in band 0 and 3.4 fF at tt in band 6. The cause is open. It sets the crossing term of 12.6% at ss.
- At ff the model's overshoot is 17.8 ps against the transistors' 9.1 ps, which sets the peak term of 7.9%. The first cycles agree within 3 ps.
