# Ring VCO: equalizer pairs of one flavour on shifted copies of vctrl

The three-flavour cell (slvt, lvt and rvt pairs behind PMOS limiters) tunes with a local gain that swings by about ±20% within 60 mV, because each flavour's onset is sharp where its equalizer meets its limiter, and the flavours' thresholds fix where the three onsets fall. We tried to space the onsets by the gate voltage instead. Every pair is the same lvt equalizer (20 nm, two fins) behind a PMOS limiter of one fin (80 nm, and 20 nm on the two late pairs from attempt 18 on), and each pair's gate sits on its own tap, a copy of vctrl shifted by device-made offsets. vctrl stays on follower gates only.

The window figures below take the thresholds as fractions of vdd. window_gain_error is the worst secant gain between 11 evenly spaced points from v_lo to v_hi against the chord between them. window_span_margin is each band's span between the thresholds less the larger of its neighbouring band steps, with the steps taken from all 32 bands at the two thresholds.

## Taps

A tap is vctrl raised by a PMOS source follower and lowered again by an NMOS source follower. Each follower is biased by one long device with its gate on en_b (PMOS) or en (NMOS), so en low switches every tap off. The two gate-source voltages fall together with temperature and rise together at ss, so the net offset of a tap moves by about -17 mV at ss and +13 mV at ff against tt (DC runs of the chains at vctrl = 0.3 V). The windows move the same way (their centres lie 17 mV lower at ss and 17 mV higher at ff). A single PMOS follower tracks poorly: at a fixed bias its offset fell 50 to 70 mV at ss (125 °C) against tt, against 15 mV for an sram equalizer's onset.

The taps do not follow vctrl at unit slope. With 200 nm and 400 nm bias devices and 20 nm followers, a tap moves 0.4 to 0.8 V per volt of vctrl, because the bias devices' output resistance is low and the PMOS follower's source runs out of headroom near vdd. We chose the taps on the measured slopes and did not try to correct them.

| Tap | PMOS follower | NMOS follower | Bias length | Onset at tt (V) |
|---|---|---|---|---|
| 1 | sram | lvt, 4 fins | 200 nm | 0.18 |
| 2 | lvt | lvt, 4 fins | 200 nm | 0.29 |
| 3 | sram | rvt, 4 fins | 200 nm | 0.31 |
| 4 | slvt | slvt, 1 fin | 200 nm | 0.40 |
| 5 to 8 | slvt | lvt, 1 fin | 400 nm | 0.45 |
| 9 and 10 | none | slvt, 1 fin | 400 nm | 0.58 |

The onset is the vctrl at which the tap reaches 0.31 V. Taps 5 to 8 sit low on their pairs' curves across the whole window, so their four pairs add a slow exponential ramp under the others.

## Attempts

Every attempt was screened on band 17 with the ring deck (scripts/bench_ring.py sweep, one staircase over both windows' points) in a scratch copy of the working tree of commit 4de36f0 (folder runs/ring_shift, outside the repository). The figures are window_gain_error for [0.31, 0.67] and, after the slash, for [0.31, 0.62], and the span between 0.31 and 0.67 of vdd.

| Cell | tt, 0.700 V | ss, 0.665 V | ff, 0.735 V | Span (tt, ss, ff) |
|---|---|---|---|---|
| Three-flavour cell | 18.5 / 19.1% | 18.5 / 18.1% | 34.7 / 36.8% | 22.0, 23.9, 19.9% |
| 1. Four sram pairs, vctrl and three PMOS followers | 73.1 / 70.0% | 41.0 / 35.4% | 140 / 139% | 9.9, 16.6, 6.4% |
| 2. As 1, sram bias devices | 81.3 / 78.6% | not run | not run | 10.6% at tt |
| 3. As 2, 60 nm limiters | 102 / 93.7% | not run | not run | 12.3% at tt |
| 4. Four lvt pairs on PMOS then NMOS followers | 33.2 / 16.7% | 32.7 / 11.8% | 29.1 / 23.5% | 15.7, 17.3, 13.8% |
| 5. As 4, 50 nm limiters | 23.3 / 27.3% | 18.1 / 20.9% | 25.8 / 29.4% | 18.6, 21.5, 14.8% |
| 6. Six lvt pairs, wider offsets | 51.6 / 43.4% | 31.9 / 29.4% | 63.7 / 39.4% | 11.1, 13.1, 9.5% |
| 7. As 6, 60 nm limiters | 55.2 / 36.2% | 37.8 / 32.5% | 55.9 / 37.5% | 12.3, 14.7, 10.3% |
| 8. Five lvt pairs, upper taps NMOS then PMOS | 76.3 / 66.9% | 61.5 / 46.3% | 86.5 / 77.5% | 17.1, 21.8, 13.0% |
| 9. Six lvt pairs, as 8 | 81.6 / 75.2% | 68.1 / 55.7% | 92.1 / 85.4% | 11.0, 14.5, 8.3% |
| 10. Six slvt pairs, vctrl, four chains and an NMOS follower | 53.5 / 44.4% | 44.7 / 29.1% | 63.5 / 52.5% | 17.2, 19.5, 15.5% |
| 11. Six lvt pairs, as 10 | 37.9 / 33.7% | 28.4 / 23.0% | 56.8 / 46.2% | 14.5, 17.1, 12.9% |

In attempts 1 to 3 the up-shifted pairs had saturated below the window and only the pair on vctrl turned on inside it. Attempts 4 to 7 gave smooth curves whose gain peaked in the middle of the window and fell at the top, where the PMOS followers' sources reached vdd and their taps stopped rising. Attempts 8 and 9 put an NMOS follower first for the upper taps, but the PMOS follower after it holds the tap near its own offset at low vctrl, so those pairs turned on in the middle of the window as well.

For the later attempts we fitted a model. A sweep of five lvt pairs and five slvt pairs, all on vctrl, from 0 to vdd at each condition gave one pair's response, and DC runs gave the curve of every candidate tap (96 kinds). Summing the pairs' conductances and passing the sum through a saturating map (one parameter, fitted on attempts 4, 10 and 11 at tt and ss) predicted the shape of attempts 4, 10 and 11 within about ±0.04 of the chord at every segment. A search over the taps at all six conditions (tt, ss and ff at 0.665 and 0.735 V) gave attempts 12 and 13.

| Cell | tt, 0.665 V | tt, 0.735 V | ss, 0.665 V | ss, 0.735 V | ff, 0.665 V | ff, 0.735 V |
|---|---|---|---|---|---|---|
| 12. Eight lvt pairs, chains only | 9.3 / 9.0% | 9.7 / 10.7% | 13.2 / 11.6% | 8.7 / 8.1% | 6.7 / 8.9% | 6.9 / 6.6% |
| 13. Ten lvt pairs, taps of the table above | 8.8 / 8.7% | 10.0 / 10.6% | 10.5 / 10.1% | 8.2 / 8.9% | 6.1 / 8.2% | 6.3 / 6.4% |

The spans of attempt 13 between 0.31 and 0.67 of vdd were 21.5, 25.1, 25.5, 28.6, 16.3 and 21.0% in the same order. A local search from attempt 13, with the model corrected by its measured residuals, found no change of one tap that brought the worst below 10.4%.

## Attempt 13 on the benches

Bench ring ran alone at each corner in the scratch tree (`scripts/measure.py ring --corner X --folder runs/ring_shift/final/ring_X`), and the window figures came from a scratch script on the same deck: every band at 0.31, 0.5, 0.62 and 0.67 of vdd, then bands 3, 17 and 28 and the band that holds 5.0 GHz at the middle tap over both windows' points (folders runs/ring_shift/final/window_<corner>_<vdd>).

| Figure | tt | ss | ff | Three-flavour cell (tt, ss, ff) |
|---|---|---|---|---|
| trim_gain_error | 10.3% (channel 6, band 12) | 13.2% (channel 6, band 5) | 7.7% (channel 5, band 21) | 18.8, 15.5, 19.6% |
| ring_fall | 0.42% (band 0, at 0.70 V) | 0.59% (band 0, at 0.62 V) | 0.71% (band 0, at 0.735 V) | no fall, no fall, 0.0008% |
| Relative gain at 5.0 GHz (1/V) | 0.99 | 1.07 | 0.77 | |
| f_low, f_high (GHz) | 1.10, 11.37 | 0.63, 7.47 | 2.04, 17.34 | |
| Band overlap | 58.6% | 49.8% | 61.5% | |
| end_bands_inner, start-up | 1, 1 | 1, 1 | 1, 1 | |
| Least trim count difference against 2.8 N | 60.9 against 28 (channel 0) | 74.2 against 28 | 54.6 against 28 | |
| Ring power at 5.0 GHz (mW) | 0.407 | 0.236 | 0.724 | 0.37, 0.21, 0.65 |

| Condition | window_gain_error, 0.31 to 0.67 | window_gain_error, 0.31 to 0.62 | window_span_margin, 0.31 to 0.67 | window_span_margin, 0.31 to 0.62 | Largest step |
|---|---|---|---|---|---|
| tt, 0.665 V | not run | not run | not run | not run | not run |
| tt, 0.735 V | 13.9% (band 28) | 14.8% (band 28) | 14.1% (band 0) | 10.7% (band 0) | 10.3% |
| ss, 0.665 V | 13.4% (band 28) | 13.6% (band 28) | 11.1% (band 0) | 7.6% (band 0) | 12.4% |
| ss, 0.735 V | 15.2% (band 3) | 14.4% (band 3) | 14.3% (band 0) | 10.5% (band 0) | 12.0% |
| ff, 0.665 V | 8.4% (band 28) | 8.9% (band 28) | 5.8% (band 16) | 3.6% (band 16) | 10.5% |
| ff, 0.735 V | 7.6% (band 3) | 7.2% (band 3) | 10.7% (band 16) | 7.8% (band 16) | 10.3% |

The gain error is the worst of bands 3, 17 and 28 and the band at 5.0 GHz (8 at tt, 2 or 4 at ss, 14 or 17 at ff), not of the product row's channel bands. Band 17 alone stays within 10.8% at every condition run, as its screening runs did.

The taps were chosen on band 17 alone, and the other bands do not share its shape exactly. The slow bands gain less over the lowest segment (0.86 to 0.92 of the chord in band 28, against 0.96 to 0.99 in band 3), and at ss and 0.735 V the fast bands dip to 0.85 in the middle of the window, between the onsets of taps 3 and 4. A search over several bands at once is the next step.

Band 0 falls near the top of the control range at every corner. The two taps on an NMOS follower alone turn their pairs fully on there. Without them (attempt 12, the same deck on band 0 from 0 to vdd in runs/ring_shift/screen/runs/fall_drop2) band 0 fell 0.0045% at ff, within the row, but still 0.29% at ss at 0.58 V. Eight or ten pairs behind 80 nm limiters pass the frequency peak at ss, which the three-flavour cell did not. Longer limiters on the upper pairs would lower the total, at the cost of span at ff and 0.665 V, where the margin is already below 6%. Attempts 14 to 16 below tried that, and it made the fall worse.

Bench droop and bench bands at ss with 0.30 fF of wire load were not run on this cell.

## Fall at the top of vctrl

Attempts 14 to 19 keep the taps of attempt 13 and change only the limiters' lengths. Each was run on band 0 alone, 17 points evenly spaced from 0 to vdd at each corner's own supply (the points of bench ring), with the scratch script runs/ring_shift/screen/fall2.py (folders runs/ring_shift/screen/runs/fall_f14a to fall_f14f). Runs marked stopped were ended before they finished, once the ss result had ruled the cell out or a better one was found. The figure is the largest fall between neighbouring points, and the peak is the highest frequency of the sweep.

| Attempt | Limiters, taps 9 and 10 | Limiters, taps 5 to 8 | ss | ff | tt |
|---|---|---|---|---|---|
| 13 (bench ring) | 80 nm | 80 nm | 0.59% at 0.62 V | 0.71% at 0.735 V | 0.42% at 0.70 V |
| 14 | 160 nm | 80 nm | 0.77% at 0.58 V, peak 7.64 GHz | stopped | stopped |
| 15 | 160 nm | 120 nm | 0.61% at 0.54 V, peak 7.43 GHz | stopped | stopped |
| 16 | 240 nm | 160 nm | 0.73% at 0.54 V, peak 7.20 GHz | stopped | stopped |
| 17 | 40 nm | 80 nm | 0.31% at 0.665 V, peak 7.96 GHz | no fall | stopped |
| 18 | 20 nm | 80 nm | no fall, 8.22 GHz at vdd | no fall | no fall |
| 19 | 20 nm | 60 nm | no fall, 8.38 GHz at vdd | no fall | stopped |

Longer limiters moved the peak to a lower vctrl and a lower frequency, and the fall did not shrink. The fall is therefore not an excess of equalizer current. Our reading is that once every limiter sets its pair's current, a higher tap adds nothing to the conductance, but the equalizers' channels go on filling, and their gate charge slows the fastest band. The cure is a pair whose current still grows up to vdd. With 20 nm limiters on the two late pairs (attempt 18) band 0 rises at every step at all three corners, by 0.70% or more per step at ss, 0.23% at ff and 0.41% at tt.

The late pairs' taps lie below their onset inside the window, so the shorter limiters change the window's shape little. Against attempt 17, which differs only in those two limiters, the steps of band 0 at ss inside the window moved by 1.3% of their size or less. Band 0 starts about 1% lower at vctrl = 0 with the shorter limiters (5.06 against 5.12 GHz at ss), probably because a limiter that conducts more exposes more of its equalizer's drain charge to the outputs. Attempts 13 and 18 were kept only in the scratch copy; circuits/ring_vco.sp is still the three-flavour cell.

## Taps chosen over several bands

We repeated the local search from attempt 13 with every band of the window runs of attempt 13 (bands 3, 17 and 28 and the band at 5.0 GHz, at tt and 0.735 V, ss and ff at both supplies). Each measured curve was scaled by the model's ratio of the new taps to attempt 13's taps on band 17, so a band keeps its own shape and moves only by the change of taps (scratch script runs/ring_shift/screen/refine_bands.py). The model starts from 15.2% (band 3 at ss and 0.735 V, as measured). Three steps added a third lvt chain of one fin, an sram chain and an rvt-then-sram chain, for twelve pairs, and the predicted worst fell only to 12.6%, still band 3 at ss and 0.735 V. No cell of that search was run. A change of taps moves every band alike, while the bands differ from each other by up to 0.1 of the chord in the same segment, so the taps alone cannot bring every band within 10%.

## Attempt 18 on the benches

Bench ring ran alone at each corner in the scratch tree (`scripts/measure.py ring --corner X --folder runs/ring_shift/final14/ring_X`). The window figures came from the same scratch script as for attempt 13, run with one process (runs/ring_shift/screen/final_window2.py, folders runs/ring_shift/final14/window_<corner>_<vdd>).

| Figure | tt | ss | ff |
|---|---|---|---|
| ring_fall | no fall (smallest rise 0.25%) | no fall (0.55%) | no fall (0.13%) |
| trim_gain_error | 10.1% (channel 6, band 12) | 12.8% (channel 10, band 2) | 7.8% (channel 9, band 18) |
| Relative gain at 5.0 GHz (1/V) | 1.00 | 1.09 | 0.77 |
| f_low, f_high (GHz) | 1.11, 11.26 | 0.63, 7.35 | 2.04, 17.26 |
| Band overlap | 60.9% | 53.0% | 61.9% |
| Largest band step | 10.4% | 12.2% | 10.3% |
| end_bands_inner, start-up | 1, 1 | 1, 1 | 1, 1 |
| Least trim count difference against 2.8 N | 60.9 against 28 | 74.4 against 28 | 54.6 against 28 |
| Ring power at 5.0 GHz (mW) | 0.407 | 0.236 | 0.725 |

| Condition | window_gain_error, 0.31 to 0.67 | window_gain_error, 0.31 to 0.62 | window_span_margin, 0.31 to 0.67 | window_span_margin, 0.31 to 0.62 | Largest step |
|---|---|---|---|---|---|
| tt, 0.735 V | 14.0% (band 28) | 14.8% (band 28) | 15.2% (band 0) | 11.7% (band 0) | 10.1% |
| ss, 0.665 V | 13.4% (band 28) | 13.7% (band 28) | 12.5% (band 0) | 8.9% (band 0) | 12.2% |
| ss, 0.735 V | 14.7% (band 3) | 14.1% (band 3) | 15.6% (band 0) | 11.8% (band 0) | 11.7% |
| ff, 0.665 V | 8.3% (band 28) | 9.2% (band 28) | 5.9% (band 16) | 3.7% (band 16) | 10.4% |

The window figures moved by 1.3 points or less against attempt 13, as the fall screens led us to expect. The gain error is still missed on bands 3 and 28 at tt and ss, and the span margin at ff and 0.665 V is still 0.1% short. Bench droop, bench bands at ss with 0.30 fF of wire load, the noise bench and the window runs at tt and 0.665 V and at ff and 0.735 V were not run on attempt 18. The gain error of the product row's channel bands was not run either.

## The carry into band 16

At ff and 0.665 V the margin is set by band 16, whose span (16.3%) less the step from band 15 (10.4%) leaves 5.9%. The step into band 16 is the largest at ff and among the smallest at ss (7.3%), where the step from band 16 to 17 is the larger one (10.1%). Attempt 20 is attempt 18 with the top capacitor (Cm_p and Cm_n) cut from 14.73 to 14.40 fF, run on bands 14 to 18 at the thresholds only, at every corner and supply end (scratch script runs/ring_shift/screen/span_check.py, folder runs/ring_shift/screen/runs/span_top1440).

| Condition | Step 15 to 16 | Step 16 to 17 | Margin of band 16, 0.31 to 0.67 | Margin of band 16, 0.31 to 0.62 |
|---|---|---|---|---|
| ff, 0.665 V | 9.15% | 8.47% | 7.2% | 5.1% |
| ss, 0.665 V | 5.78% | 10.11% | 15.3% | 11.7% |
| ff, 0.735 V | 8.93% | 8.28% | 12.1% | 9.2% |
| tt, 0.665 V | 7.25% | 9.42% | 12.1% | 9.1% |
| tt, 0.735 V | 7.10% | 9.31% | 15.8% | 12.4% |
| ss, 0.735 V | 5.62% | 10.03% | 18.6% | 14.4% |

The next smallest margins of attempt 18 at ff and 0.665 V are 7.2% (band 24) and 7.3% (band 23), which the top capacitor leaves alone, so the worst margin there should rise to about 7.2% for the window 0.31 to 0.67. The window 0.31 to 0.62 stays short (about 5%). Attempt 20 was not run on the whole bank or on bench ring, and no attempt of this route was built.

## Follower noise

A tap's output noise, from .noise on the ten chains at tt with vctrl at 0.3 V and 1 fF of gate load, is 14 to 20 nV/√Hz from 10 MHz to 1 GHz (white, with the flicker corner near 1 MHz) and 23 to 55 nV/√Hz at 100 kHz. Each tap moves only its own pairs, so we weighted every tap's noise by its share of the gain (from the fitted model of band 17 at tt). Referred to vctrl, the ten taps add about 16 nV/√Hz, which gives -86.5 to -87.3 dBc/Hz at 1 MHz at 5 GHz. The ring's own noise at that offset is -80.2 dBc/Hz (ring noise bench at tt, band 9), so the taps add about a fifth of the ring's white noise power, and the ring's share of the jitter would grow by about 10%. The noise at ss was not run. The 2 fF capacitor on each tap, with the gates' 1 fF, puts the taps' pole above 1 GHz, so it filters almost nothing inside the band that sets the jitter. It holds the tap against the equalizers' gate kicks.

The taps draw 67 µA at tt with vctrl at 0.3 V, about an eighth of the ring's current at 5 GHz.

## Open

- ring_fall was missed in band 0 at every corner by attempt 13. Attempt 18 cures it (see below).
- window_span_margin at ff and 0.665 V is 5.9% on attempt 18, with the step into band 16 at 10.4%. A smaller top capacitor (attempt 20) raises band 16's margin to 7.2% on a partial run, and it needs the whole bank and bench ring at every corner before it can replace attempt 18.
- trim_gain_error is 12.8% at ss (channel 10, band 2) and 10.1% at tt, the same shape error that the window runs show.
- The ring noise bench sets nodesets on the old cell's equalizer inner nodes (eqs, eql and eqr), which this cell does not have, and it was not run. For this cell it would need the inner nodes eq1_p to eq10_n of each of the four stages (80 nodes, mid-rail as before), and the chains' nodes rise1 to rise8 and tap1 to tap10 near their operating points, because those nets are new and Newton has no start for them.
- The window gain error misses 10% on bands 3 and 28 (see above). The bands differ in shape from each other, and no change of taps that we modelled reaches 10% on every band. No fix yet.
