# Loop bandwidth below 7 MHz at ff with slow passives

`make crossings` on commit d933d25 ran bench blocks whole at the ten points, and every row was met except loop_bw_low at the passive crossing ff_slow_passives (ff, 0.735 V, -40 °C, rscale 1.2, cscale 1.1): the model's channel sweep gave a least crossover of 6.741 MHz against the specification's 7 MHz. At the ff corner with its own passives (rscale 0.8, cscale 0.9) the same figure is 7.898 MHz, and the phase margin at the crossing is 52.86° against the limit of 50°.

## Cause

- The equalizers sit behind ideal resistors that spread with rscale, against the transistors of the ff corner, so the ring's curve changes shape at this crossing; its lock points reach down to 0.217 V, near the bottom of the control window.
- There the ring's gain is low. The ring gain check of that run gives 1.76 GHz/V from the ring deck at its worst lock point, where the model's curve gives 1.98 GHz/V: a ring_gain_error of 12.45% at 0.2165 V, against 2.43% at the ff corner. The crossover scales with the local gain, so the transistors' crossover at that lock point is likely lower still than the model's 6.741 MHz.
- The same curve shape gives the ring's gain linearity figure of 30.2% at this crossing (signoff/pending, ring-curve-crossings).

## Fix, not made yet

The cure is in the ring: a curve whose gain does not fall away near the bottom of the window when the passives spread slow. The three equalizer attempts of ring-curve-crossings (device caps in place of the resistors) made the curve track at both crossings but folded the 5 GHz band at ff, and were not adopted. No attempt at this miss alone has been recorded; it stands in signoff/pending as crossing-ff-slow-passives.
