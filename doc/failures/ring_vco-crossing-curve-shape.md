# Ring tuning curve changes shape at the crossings

The ring bench at the crossings of the ranges gave a worst local gain against the chord of 196% with ss transistors and fast passives (0.665 V, 125 °C, rscale 0.8, cscale 0.9) and 41% with ff transistors and slow passives (0.735 V, -40 °C, rscale 1.2, cscale 1.1), against 11 to 19% at tt, ss and ff. In the first case band 0 is flat below 0.1 V (4.03 to 4.07 GHz), rises most steeply between 0.21 and 0.29 V (about 11 GHz/V), peaks at 7.04 GHz near 0.54 V and falls by 14% to 6.09 GHz at vdd. In the second case every band is flat below 0.18 V and the relative gain at 5 GHz drops to 0.61/V, against 1.07/V at tt, so Kvco at 5 GHz spans 2.7 to 9.4 GHz/V over the crossings.

Each equalizer pair was capped by a series resistor that scales with rscale, while the ring's drive follows the process. A DC run of each pair's branch, with one output at vdd and the other at vss, shows the slvt and lvt pairs at their resistors from vctrl = 0.3 V and the rvt pair from about 0.5 V at every condition. Above that the equalizer current is set by the resistors alone. With fast passives at ss it is 24.9 uA, against 17.5 uA at ss, so the weakest ring loses most of its differential swing (0.28 V at vdd in band 0) and slows. With slow passives at ff it is 20.5 uA, against 30.2 uA at ff, into the strongest ring, so the gain drops.

We tried taking the resistors out. In the third attempt the slvt and lvt pairs were capped by one-fin PMOS devices with their gates at vss, and the rvt pair was a bare 260 nm device limited by vctrl alone up to vdd, so every equalizer current followed the ring's own devices. The attempts on the way are in the notes on the device caps, the uncapped equalizers and the fold at ff with slow passives. The runs below are bench_ring through scripts/measure.py at tt, ss and ff and through scripts/crossings.py at the two crossings. A band is monotonic when each of the 17 points of its fine sweep from 0 to vdd lies above the one before.

| Figure | tt | ss | ff | ss, fast passives | ff, slow passives |
|---|---|---|---|---|---|
| f_low (GHz) | 1.147 | 0.659 | 2.122 | 0.793 | 1.771 |
| f_high (GHz) | 8.634 | 5.541 | 13.60 | 5.799 | 13.06 |
| Band overlap (%) | 67.8 | 64.1 | 67.5 | 68.6 | 65.7 |
| Largest band step (%) | 8.57 | 9.72 | 8.89 | 8.38 | 8.57 |
| Least span margin (%) | 19.2 | 18.0 | 19.0 | 19.4 | 17.5 |
| Gain linearity (%) | 37.5 | 26.8 | 45.2 | 26.7 | 44.7 |
| Kvco at 5 GHz (GHz/V) | 5.72 | 3.88 | 2.91 | 6.45 | 4.48 |
| Last step to vdd, least over the fine bands (%) | 0.65 | 0.94 | -0.35 (band 17) | 0.91 | 0.13 |
| Ring power at 5 GHz (mW) | 0.182 | 0.106 | 0.318 | 0.107 | 0.321 |

The fine bands are 0, 15 and 31 and the band that holds 5 GHz (band 6 at tt, 0 at ss and with fast passives, 17 at ff and 15 with slow passives). Every fine band rises to vdd at tt, at ss and at both crossings, and the crossings now look like their corners. At ff band 17 rises to 5.735 GHz at 0.69 V and falls by 0.35% to 5.715 GHz at vdd, while bands 0, 15 and 31 rise. Kvco at 5 GHz spans 2.9 to 6.5 GHz/V, against 2.7 to 9.4 GHz/V before. At ff the lock point sits at 0.38 V, between the lvt cap and the rvt onset, where the curve is flattest, so Kvco there is 2.9 GHz/V against 4.1 GHz/V with the resistors. The gain linearity is worse inside the window at tt, ss and ff, because the slvt onset makes the curve steepest near 0.3 V and the lvt cap flattens it near 0.4 V. The ring's rows hold at every condition. Start-up holds at each, and the power at 5 GHz is unchanged.

The ff fold in band 17, the Kvco of 2.9 GHz/V at ff and 3.9 GHz/V at ss, and the gain linearity remain open.

With the PMOS caps, the probe of bench_ring at ff stops with "timestep too small" at 140 ps, in band 31 at vctrl = 0, while the ring starts from its parked state. The probe runs 100 steps a cycle, and the same run at 80 steps also stops while 120 steps pass. The ff figures above come from a run with the probe at 120 steps, and the bench itself was not changed.

We did not adopt the third cell. It folds the band that holds 5 GHz at ff, its Kvco at ff would need a pump code near the top of the trim's range, its gain linearity at tt, ss and ff is worse than the resistor cell's, and its probe run at ff stalls. The ring keeps its resistors, and the crossing stays listed in signoff/pending as ring-curve-crossings with the figures of the first paragraph. These runs were made on the ring before it was scaled for noise (see the note on the ring's phase noise). Scaling doubles every width and capacitor and halves every resistor, so the ratios that set the curve's shape are those of the cell above.
