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

- The transistor run loses 7.8 ps in its first reference cycle, where the model gains 17 ps back. Over that cycle vctrl falls by 2.4 mV after the first PFD event, although the reference leads by 100 ps, and the ring runs 2000 ppm slow. The next events raise vctrl as expected. The model has no cause for such a first event, so its response runs about one cycle ahead.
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
