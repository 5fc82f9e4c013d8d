# Loop run closed with the pump current still rising

The loop deck starts every node at zero but the two filter nodes, and the bias generator's reference divider (50 kOhm Thevenin, 0.2 pF) charges with a time constant of 7 to 13 ns over the corners. The pump current follows vref, since Iref is vref over Rref. In a 12 ns run at ff (schematic, preset 0.403 V), the node on Rref stood at 0.25 V when the divider was released at 10 ns, 70% of its settled 0.365 V, and it was still at 76% at 12 ns. The loop thus closed with 70% of its pump current and a crossover that rose through the first tens of ns of the phase-step response.

The product closes the loop long after the bias is up. The sequencer waits 12 reference cycles after bias_en before ring_en, and the calibration takes about 260 more.

The deck now presets vref to vdd/2, its settled value to within 0.5%. The node on Rref then reached its settled value at release to within these shares:

| Corner | Without the preset | With the preset |
|---|---|---|
| ff | 70% | 99.8% |
| tt | not run | 92% |
| ss | not run | 66%, 80% at 16 ns |

At ss the reference loop itself is slow. Its start-up branch lets go near 7 ns, and pbias, which carries the 0.5 pF compensation capacitor, then settles over tens of ns. The ss lock run still closes with the pump current rising. Presetting pbias as well needs its settled value at each corner, which the deck does not have.

The ring's frequency also drifts while the bias rises, most likely through the buffer's input pair, which loads the ring and whose tail current follows ibias. In the tt lock run with the preset (schematic, vpre 0.367165 V), the output frequency less the part that vctrl explains fell from +1047 ppm over 5.2 to 6.4 ns to -572 ppm over 12.4 to 13.6 ns. The free-running runs fit the frequency from 6 ns to the first divider edge, so they put that window's mean on 5.0 GHz (-9 ppm), while the reference period ahead of the first reference edge ran at -322 ppm. At ff, where the bias has settled by release, the same two figures were +11 ppm and -70 ppm.

## Fix

The deck now presets pbias as well. The bias bench reads pbias at the middle tap after its 200 ns settle and prints `pbias_v`. Bench loop takes that figure from its own bias run at the corner and passes pbias less vdd to the deck. At t = 0 the supply is at zero, and the 0.5 pF compensation capacitor from pbias to vdd carries the node up with the supply ramp to its settled value. The settled values in bias bench runs on 2026-12-22 were 0.2856 V at tt, 0.2809 V at ss and 0.3027 V at ff.

Two runs of the loop deck at tt to 14 ns (band 7, pump code 15, preset 0.367 V, reference parked) show the node on Rref, which sets the pump's reference current, as a share of its settled 0.3477 V:

| Time | vref preset alone | vref and pbias preset |
|---|---|---|
| 2 ns | 0% | 100.1% |
| 6 ns | 70.2% | 99.4% |
| 10 ns (release) | 91.3% | 99.6% |
| 13.9 ns | 98.2% | 99.7% |

In the bench loop run at tt that followed (`measure.py loop --corner tt`, 2026-12-22), the reference period ahead of the first reference edge ran at -42 ppm, against -321 ppm before. The model's phase step then agreed with the transistors to 11.6%, where it was 74.5% before (see the note on the model's phase step).
