# Loop bandwidth at ff, 0.665 V and -40 °C in the neighbour case

In `make crossings` on commit bf82fb5, the model's channel sweep at ff, 0.665 V and -40 °C gave `loop_bw_low` 4.28 MHz against 7 MHz and `phase_margin` 47.7° against 50°. Both come from the sweep's neighbour case of channel 10, which forces the chosen band's neighbour on the far side of the target, as a count on a band's edge can choose.

## Cause

The cold ring at the low ff supply has a band step that is wide against its control window. Band 16 holds channel 10 only at 0.499 V, above the window's top of 0.465 V. There the equalizers are near their limiters' cap, the ring gains 1.13 GHz/V, and the trim's pump code stands at its top, 31, so it cannot make up the gain. The neighbour case of channel 0 locks band 23 at 0.221 V, near the window's bottom, at 1.16 GHz/V and 6.59 MHz. Every cold and change case of that point holds 8.65 MHz or more, and every other point of the crossings meets both rows. The same short span around the lock points sets `ramp_freezes` at ff.

## Fix

None yet, and no attempt has been made. The levers not yet tried are a search rule that never keeps a band whose lock point lies outside the window, and more, smaller equalizer pairs with overlapping onsets that keep the gain up at the window's ends. The point stands in `signoff/pending` as `crossing-ff-cold-low-neighbour`.
