# Least crossover below 7 MHz at ff

The model's channel sweep on the block measurements at ff gave a least crossover of 6.95 MHz, against the specification's 7 MHz (bench blocks at ff, CI run of commit 408b887). At tt the sweep spanned 9.30 to 10.10 MHz, and at ss 10.94 to 12.22 MHz.

## Cause

The gain trim sets the pump code from the count difference between the low and the high tap, icp = G N / (count difference) - 9, which makes the pump current inversely proportional to the chord gain of the band. The crossover then follows the ratio of the local gain at the lock point to that chord. At ff the curve bends most between the taps: its local gain near the middle tap departs from the chord by 18.7%, against 11.5% at tt. This puts ff at the bottom of the spread and ss at the top. With G = 175 the spread ran from 6.95 to 12.22 MHz, a ratio of 1.76 inside the window's ratio of 2.0, but it was not centred in the window.

## Attempt 1: centre the constant

Raising G scales every corner's crossover by nearly the same factor, up to the rounding of the pump code. The factor that leaves equal margins at both ends of the window is the square root of (7 × 14) / (6.95 × 12.22), or 1.074, which gives G = 188. Each value below is a model sweep (77 cases). The ff and ss sweeps use the parameter files of `measure.py blocks` runs made on 2026-12-22 on the tree of commit 408b887 with the changes that followed it. The tt sweeps use `tests/cases/model_tt.params`, which the tt run of that day matched line for line below its header:

| G | ff bw_min (MHz) | ss bw_max (MHz) | ss pm_min (deg) | tt bw (MHz) | tt pm_min (deg) |
|---|---|---|---|---|---|
| 175 | 6.95 | 12.22 | 53.9 | 9.30 to 10.10 | 58.0 |
| 182 | 7.19 | 12.74 | 53.1 | 9.71 to 10.50 | 57.7 |
| 186 | 7.40 | 12.86 | 52.9 | 9.91 to 10.85 | 57.4 |
| 188 | 7.40 | 13.27 | 52.2 | 10.11 to 10.88 | 57.3 |

The phase margin falls as the crossover rises towards the sampling delay. At ss it is the tightest margin, so G = 186 is kept. It gives margins of 5.8% on the least crossover at ff, 8.1% on the largest at ss, and 5.8% on the phase margin at ss. The rounding of the pump code gives the same ff figure at 186 as at 188. The logic bench's expected codes use the same constant.

The rows themselves are judged in CI, on the block measurements that each bench makes at its corner.

## Open

The sweep gives the pump its DC current through every PFD pulse. The bench loop runs of the same day show that the transistor pump's charge on short pulses departs from that current: vctrl steps by 64% of the model's step at ss and by 146% at ff (note on the model's phase step). If that holds over the whole response, the true spread is narrower than the sweep's, lower at ss and higher at ff. The constant must be centred again once the model carries the pump's gain on short pulses.

The ring doubled for noise (see the note on the ring's phase noise) lowered Kvco at the ff lock point from 4.1 to 3.7 GHz/V and moved the gain linearity figure there from 18.7% to 14.2%, and bench blocks at ff with the trim constant at 186 gave a least crossover of 6.78 MHz, with 11.54 to 12.95 MHz at ss. The spread over the corners is now 1.91 against the window's 2.0. Model sweeps on the parameter files of those two runs with the constant at 196 gave 7.21 to 10.21 MHz at ff and 12.31 to 13.75 MHz at ss, with a least phase margin of 51.4° at ss, so the constant is now 196. Bench blocks at tt with 196 gave 10.30 to 11.43 MHz. The margins to 7 and 14 MHz are near 3% at each end, so a further widening of the ring's gain spread needs the ring's curve itself mended.

The model then ran the pump on the pump bench's ideal reference, which tilted its crossover high at ss and low at ff. With the pump scaled by the bias generator's reference the tilt is gone, and the constant is now 174 (design note on the model pump's reference).
