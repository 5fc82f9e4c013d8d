# Ring VCO: equalizers behind PMOS limiters, and the trim's gain against the local gain

The equalizer pairs sat behind ideal resistors (62.5, 75 and 25 kΩ times rscale), which alone set the equalizer current over most of the window and spread ±20% against the transistors. Every figure below comes from the ring deck as one staircase a band (one transient, 40 expected periods of run-in, then each point settled for three periods and read over four cycles), run through scripts/bench_ring.py outside the repository on the working tree of this change, unless a bench run is named.

## What the resistor cell did

A 17-point sweep of bands 0, 6, 15 and 31 from 0 to vdd (the deck before the staircase) fell towards vdd at every corner: by 0.45% at tt (band 6), 1.4% at ss (band 31), 0.13% at ff (band 0), 7.9% at ss with fast passives (band 0, swing 0.27 V at vdd) and 0.21% at ff with slow passives. The own row of a monotonic curve (at most 0.1%) failed at all three corners.

## Where the ring's frequency peaks

A copy of the ring with the equalizers replaced by one ideal conductance G between the outputs of each stage, band 6 at 0.35 V, gave a frequency that rises with G up to a peak and then falls as the differential swing collapses: the peak lies near 80 µS at ss (325 µA of ring current), near 125 µS at tt (533 µA) and above 160 µS at ff (895 µA), about a quarter of the ring's supply current in mS at every corner, and at the same place with the passives swapped. A limiter that follows the ring's own devices keeps every corner the same distance below the peak; a resistor does not.

## Attempts

1. NMOS limiters with the gate at vdd and CMOS pass gates in place of the resistors (L 40 to 160 nm, one fin): too strong, band 6 fell 2.3% (NMOS) and 0.93% (pass gates) above 0.6 V at tt.
2. PMOS limiters with the gate at vss (one fin; the slvt and lvt pairs at 120 and 80 nm, the rvt pair at 20 nm; each equalizer 20 nm, two fins): every band rose to vdd at tt, ss and ff and at both crossings of passives against transistors, and the crossings' curves took the shape of their corners (gain against the chord the same to ±0.02 at every point of bands 0, 6, 17 and 31). This is the cell built. Bench ring on it, run alone at each corner (`scripts/measure.py ring`): ring_fall 0.0013% at tt (band 15), -0.05% (no fall) at ss and 0.0048% at ff (band 26); gain at the 5 GHz lock point 3.88 GHz/V at tt, 4.35 GHz/V at ss and 4.04 GHz/V at ff (0.78, 0.87 and 0.81/V); ring power at 5 GHz 0.37, 0.21 and 0.65 mW; ring_cpu_s 666, 632 and 671 s against about 215 s on the resistor cell with the deck of separate runs.
   The CI run of that cell (`.ci/run` on a clean clone of commit 3c46107) missed rows that the resistor cell met. With every wire load doubled at ss, band 0 reached only 5.73 GHz at the top of the window and held 5.0 GHz nearer its centre than band 1, so the 5.0 GHz channel had no faster neighbour (end_channels_inner_wire2 read 0). At ff the voltage-scaling ramp from 0.735 to 0.665 V needed vctrl at 0.88 V on band 17 (ramp_freezes 10, droop_cases 2): the ring falls 18.6% at a fixed vctrl for a 10% droop there, and the cell leaves 11% to 16% above the lock points before vdd, against 22% or more on the resistor cell. The tracking ratio at ff read 1.57 against 1.5.
   In commit f78085d the rvt limiter was doubled to two fins, which left 18.1% above the lock point of band 17 at ff in the 17-point sweep, and the fixed load went from 1.12 to 0.80 fF, so band 1 held 5.0 GHz at ss with doubled wire loads; the ring deck's probe then needed 200 steps of its 500 ps period at ff, where band 0 starts near 15 GHz. Its `.ci/run` met end_channels_inner_wire2 (band 1, 6.00 GHz) and cut the ff ramp's freezes to 7, with vctrl at the pump's compliance of 0.62 V, but the tracking ratio at ff rose to 1.61, and the ring noise bench at tt stopped on its check of the frozen operating points: at point 10 of 32 the solution put vctrl at -9.4 kV and the equalizers' inner nodes at -4.4 kV, so bench blocks at tt printed nothing and every block row at tt went unjudged. That cell was not kept; the built cell is that of attempt 2 above. A third fin on the rvt equalizer as well gave no more span at ff (17.6%).
3. 40 further sizings of the three limited pairs (limiter lengths 60 to 240 nm, equalizers of one to four fins and 20 to 40 nm), scored on bands 6, 3 and 17 at tt, ss and ff: none brought the gain within ±6% of the chord between the trim's taps from 0.25 V to 0.42 V at all three corners.

## The trim's gain against the local gain

A dense staircase of band 17 at tt in 5 mV steps from 0.25 to 0.42 V, read upwards with 40 and with 120 periods of run-in (the same gain at each step within 0.07 GHz/V) and downwards (within 0.17 GHz/V): it swings from 1.87 GHz/V at 0.27 V to 2.80 GHz/V at 0.33 V and 2.05 GHz/V at 0.36 V against a chord of 2.32 GHz/V. The swing is the ring's own, the sum of three staggered onsets, each sharp where its equalizer meets its limiter. The 17-point sweep at 44 mV steps, from which the three-point slope first stood in for the local gain, smooths it away; the deck's gain over 10 mV either side of each lock point does not. Bench ring with the local gain from those points: trim_gain_error 23.6% at tt (channel 1, band 17, 0.279 V), 18.8% at ss (channel 6, band 4, 0.321 V) and 20.3% at ff (channel 0, band 28, 0.355 V), against 10%, with the two counts of slip inside.

Two other shapes were tried on the dense staircase of one band a corner (bands 17, 7 and 22 at tt, ss and ff, gain over 10 mV against the chord, from 0.1 V below to 0.07 V above the middle tap):

- long bare equalizers (slvt or lvt, 60 to 240 nm, one or two fins, with no limiter): the gain rises through the window from 0.3 to 1.6 times the chord, a parabola, 67% to 85% worst;
- one limited slvt pair of 6 to 14 fins (limiter 35 to 90 nm) beside a bare slvt of 120 to 300 nm: flat to within 8% to 12% at tt and 12% to 22% at ss and ff, but at 0.33 to 0.64/V, where the trim's count difference falls under 4.35 N and the pump code saturates at 31, so the loop's crossover would fall under 7 MHz; with a stronger pair (k2, 12 fins and a 35 nm limiter) band 22 fell 0.87% towards vdd at ff.

The cell of attempt 2 is built: it meets ring_fall and follows the transistors at every crossing, and its gain keeps the pump code inside its range. trim_gain_error stands in signoff/pending with these figures. The lever left is a limiter that saturates more softly, so the three onsets overlap, or a trim that reads the gain nearer the lock point, which the plan's count budget rules out at N = 10.

## The built cell with 0.80 fF of fixed load

The fixed load went from 1.12 to 0.80 fF so that band 1 holds 5.0 GHz at ss with doubled wire loads (design note on doubled wire loads), and the filter's supply share went from a half to an eighth (design note on the filter's droop share). Run alone on the working tree of this change, each at one corner, on 2026-12-25:

| Figure | tt | ss | ff |
|---|---|---|---|
| Band and vctrl at 5.0 GHz | 8, 0.326 V | 2, 0.308 V | 17, 0.323 V |
| Gain at 5.0 GHz (GHz/V) | 5.21 | 5.03 | 3.57 |
| ring_fall_pct | no fall | no fall | 0.0008% |
| trim_gain_error_pct | 18.8% | 15.5% | 19.6% |
| lock_span_above_min_pct | 14.4% | 16.1% | 12.4% |
| lock_span_below_min_pct | 10.1% | 11.6% | 6.0% |
| Bench ring CPU (s) | 633 | 583 | 615 |
| tracking_ratio (bench droop) | 1.223 | 1.073 | 1.443 |

Bench blocks at ff met every row of the specification that it gives, and droop_freeze_cycles (2), droop_overclock (0.334%) and droop_recovery (0.263 µs), but the voltage-scaling ramp still counted 9 freezes and losses of lock, with the model's vctrl driven to 0.86 V, and droop_cases 2. At the drooped supply the pump's compliance ends at 0.61 V, and band 17 at ff gains about 2.6 GHz/V there, so holding 5.0 GHz at 0.665 V would take vctrl near 0.7 V: the band's fine span above its lock point, not the loop, sets the miss. The resistor cell left 22% or more above every lock point at ff; the limited pairs give the ring a smaller gain at the top of the window at ff (0.71/V at 5.0 GHz against 1.04/V at tt), because the ring's own drive grows faster there than the limiters' current.

### Why the ramp at ff is out of the band's reach

The ring decks of the filter-share study (band 17 at ff, 31 points from 0.20 to 0.50 V at 0.735 V and at 0.6615 V, cell with 1.12 fF; design note on the filter's droop share) put band 17 at 4.47 GHz at 0.50 V on the drooped supply, rising by about 1.7 GHz/V there. Holding 5.0 GHz at 0.665 V would take vctrl past vdd, and the pump's compliance at that supply ends near 0.61 V. Both calibrations of the ramp case choose band 17 at 0.735 V, so no loop on that band can follow the ramp down: the case needs a faster band once the supply has fallen, which only a new search gives. At tt and ss the same ramp freezes nothing, though at ss (.ci/run of commit 8a2295a) vctrl passes the pump's compliance by up to 13 mV at the ends of the supply, which droop_cases counts. The ring would need about 18% of fine span above every lock point at ff, besides the band step below it, against the 12% to 16% that it has; the resistor-capped ring had 22% or more because its top pair's current did not saturate. A band move while locked, as a voltage-scaling clock needs, belongs with the stored-code change of channel, which also corrects a band that the supply has moved; it is not built.
