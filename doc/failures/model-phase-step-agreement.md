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

The loop deck releases the divider 10 ns after the supply ramp, while the bias generator is still settling (see the note on the loop run closing with the pump current still rising). The pump delivers 92% of its settled current at release at tt and 66% at ss, and the ring's frequency drifts with the buffer's bias, so the transistor loop starts with a lower and rising loop gain and an unsettled first cycle. The model has its settled parameters from the first event on. The fix is a transistor run that closes after the bias has settled, as the product does, which costs about a fifth more CPU a corner because every free-running run lengthens too. It is not made yet, so the row stays pending with its figure, and the deck's start stands as its own pending item (`loop-bias-start`).
