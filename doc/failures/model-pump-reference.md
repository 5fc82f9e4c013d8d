# Model pump ran on the pump bench's ideal reference

The model's pump table came from the pump bench, which mirrors an ideal 10 µA. The product's pump mirrors the bias generator's reference, vdd/2 over a resistor that spreads with rscale, so its current follows the filter resistor. In the .ci/run of commit 92a4285 the bias bench gave 10.17 µA at tt, 8.13 µA at ss and 13.30 µA at ff. The model therefore ran the pump 22% high at ss and 25% low at ff. With Icp fixed and R1 spread with rscale, the model's crossover tilted, high at ss and low at ff, which was the tilt that set the trim constant at 196. It also set the model's phase step apart from the transistors' at ss and ff (design note on the model phase step, attempt 5).

## Fix

scripts/model_params.py scales every pump current of the table, and the code 0 and code 31 currents, by the bias bench's iref_ua over the reference that the pump bench mirrored. The pump's leakage and compliance are left as measured. Bench loop now keeps iref_ua from its bias bench for the same purpose.

The pump bench's reference was first a constant in scripts/model_params.py, a copy of the deck's 10 µA that would go stale without notice if the deck changed. The deck now prints the current of its reference source (pump_iref_ua), the pump table records it as iref_ua, and the model's parameter file is scaled by that value. A pump table without it fails.

We ran the model's channel sweep on the parameter files of that run's bench blocks, rewritten with the scaling (`scripts/model_params.py` on each corner's run folder, then `scripts/model_run.py sweep`), at four trim constants:

| Trim constant | tt (MHz) | ss (MHz) | ff (MHz) | Least PM (°) |
|---|---|---|---|---|
| 196 | 10.46 to 11.60 | 10.22 to 11.45 | 9.26 to 13.24 | 55.1 |
| 178 | 9.62 to 10.51 | 9.18 to 10.33 | 8.41 to 12.14 | 56.3 |
| 174 | 9.48 to 10.38 | 9.07 to 10.24 | 8.41 to 11.77 | 56.5 |
| 165 | 8.78 to 9.96 | 8.66 to 9.76 | 7.84 to 11.40 | 56.1 |

The spread over the corners is now set by ff's own bands. A constant of 174 puts it at 8.41 to 11.77 MHz, 20% above 7 MHz and 16% under 14 MHz, against about 3% at each end before. The logic bench passes at 174 on the tt parameter file rewritten from the same run.

The same model, run against the transistor lock runs of the .ci/run of commit 5a36966 (the same circuits, bands and pump codes of the trim at 196), gave a worst difference of 17.0% at tt and 13.2% at ff, against 15.2% and 43.9% with the bench's reference. At ss it gave 101.7%. Its time to peak moved from 36.3 to 47.4 ns against the transistors' 57.3 ns, but the transistors' settling time (27.5 ns) ends before their peak, because their overshoot of 10.4% lies on the 10% band and the sampled cycles fall just inside it, while the model's 11.2% lies outside. The comparison at ss therefore turns on where the overshoot falls against the band, and the pump codes of the new trim move it.

The .ci/run of commit e5c4820 (SIGNOFF FAIL for a planted fault, every row as below) gave, with the trim constant at 174, crossovers of 9.48 to 10.38 MHz at tt, 9.07 to 10.24 MHz at ss and 8.41 to 11.77 MHz at ff, a least phase margin of 56.5°, and model agreement of 14.1% at tt and 10.9% at ff. At ss it gave 112.3%. Peaks of 111.2 ps on transistors and 111.5 ps in the model and times to peak of 63.1 and 53.4 ns lie within 16% of each other, but the settling times are 29.8 and 63.3 ns. Both overshoots lie within 1.6 ps of the 10% band, and the transistors' settling time ends before their interpolated peak, so their sampled cycles around the peak fall inside the band. The row stays pending at ss.

The .ci/run of commit 996baeb, with the pull-up fault moved to 8 fins, gave the same figures and ended SIGNOFF OPEN with every planted fault caught.
