# Ring noise deck left vctrl at kilovolts with slow passives at ff and -40 °C

At ff, 0.665 V and -40 °C with slow passives (rscale 1.2, cscale 1.1, cwire 0.15 fF), the ring noise bench stopped on its own check of the frozen operating points. The check named the inner drain node of xs1's lvt equalizer (`n.xring.xs1.nel_n#di`) at -0.122 V.

## Reproduction

The model's calibration of channel 10 at that point chose band 12 with a lock point of 0.3303 V (pump code 24). It was made with `measure.calibration`, the calibration of bench loop, whose ring table holds the bands that the search can reach. `ring_noise.measure` was then run at that band and vctrl, with every pool of the script held to one run at a time. Frozen point 24 stopped the bench with the same message.

## Cause

The node that the check named was only the first of 78 nodes off the rails, in file order. At point 24, vctrl sat at -4.9 kV, so 4.9 A ran through the deck's 1 kOhm Rvctrl. The equalizers' inner nodes of all four stages, with the inner and thermal nodes of their devices, lay between -5.0 kV and -0.12 V. Every analysis of that point went through a dynamic gmin stepping that completed, and the log held no error.

This is the failure that the note "Ring noise bench accepted a frozen point with an equalizer node at kilovolts" records at ff and at ss, 0.665 V and -40 °C. Far outside the rails BSIM-CMG gives almost no conductance, so the relative tolerance is met there. Each start of the operating point tried so far has left some frozen point in such a state, and another start solved it.

## Attempts

The 32 frozen points were run again with ngspice alone, in copies of their folders with `noise_runs = 0`.

| Change to the deck | Points off the rails | Largest move of a node at the other points |
| --- | --- | --- |
| none | 24 | |
| source stepping in place of gmin stepping (`gminsteps=0`) | 27, with vctrl at -14.5 kV | 0.41 mV, inside the relative tolerance |
| vctrl driven by its source directly, without Rvctrl | none | 3.3 µV |

Plain Newton in place of gmin stepping also solved point 24, but it let the ss points run away before.

vctrl driven directly ran the bench through at this point, but it was not kept. At the ff corner (band 17, 0.3231 V) it left frozen point 5 with the thermal node of xs2's Nls_n at -3.9 MV. It also moved the parked node capacitance from 19.360 to 19.321 fF at this point, which changes the kick charge, so the figures would have moved at every corner.

## Fix

The deck takes a second start, `op_start = 1`, which sends every operating point of the run to source stepping in place of gmin stepping. `scripts/ring_noise.py` runs each frozen point and the parked point with the first start, and runs it again with the second only when the first leaves a node off the rails. The check stays as it was, so a point whose second start also lands off the rails stops the bench. The bench prints how many frozen points took the second start (`ring_noise_second_starts`).

A point that the first start solves runs exactly the deck it ran before, so the figures of every point that ran through before cannot move. The cure lies in the deck and the script and does not depend on how the equalizers are built. The older nodesets on the equalizers' inner nodes still name the present equalizer's nodes (eqs, eql and eqr in each stage), so they must follow any change of those names in the ring.

## Results

| Point | Band, vctrl | Second starts | ring_pn_white_rad2hz | ring_pn_flicker_rad2hz2 | ring_pn_1mhz_dbc | ring_noise_freq_ghz |
| --- | --- | --- | --- | --- | --- | --- |
| ff, 0.665 V, -40 °C, slow passives | 12, 0.3303 V | 1 (point 24) | 9099 | 2.790e9 | -82.26 | 5.003 |
| ff | 17, 0.3231 V | 0 | 6474 | 3.165e9 | -83.17 | 5.001 |
| ff | 17, 0.32311 V | 0 | 6466 | 3.150e9 | -83.18 | 5.001 |

At the point with slow passives, the jitter row was then taken through `measure.noise` with the same calibration, the pump's noise and the figures of `bench_pump.measure_corner` there (reset width 50.15 ps, worst seed mismatch 8.34%). It gave a jitter of 1.652 ps against the limit of 4 ps, of which the ring took 1.419 ps and the pump 0.620 ps. Bench blocks calibrates from its own ring table, so its figure there may differ slightly.

At ff the bench was run at band 17 and 0.3231 V with the old deck and with the new one. Both printed the same figures, and every spectrum file of the 32 frozen points was identical byte for byte. The jitter row at ff was then taken as at the point with slow passives, from a calibration made at ff (band 17, code 22, 0.32311 V, as in the .ci/run of commit 06b6c60). It gave a jitter of 1.472 ps, of which the ring took 1.261 ps, with `ring_pn_white_rad2hz` 6466 and `ring_pn_flicker_rad2hz2` 3.150e9 and no second start, all as in that run. The 6474 and 3.165e9 of the table come from the rounded lock point.
