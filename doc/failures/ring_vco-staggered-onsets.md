# Ring VCO: ten staggered equalizer pairs for a straight curve between the thresholds

The three limited pairs of the built cell (slvt, lvt and rvt behind PMOS limiters of 120, 80 and 20 nm) give a local gain that swings by about ±20% between v_lo = 0.31·vdd and v_hi = 0.67·vdd, and by up to 36% at ff, because each pair adds a narrow bump of gain where its equalizer meets its limiter. We tried replacing them with ten pairs whose onsets lie about 30 mV apart, so that the bumps overlap. Each pair is still an NMOS equalizer between the differential outputs, gate on vctrl, behind a one-fin rvt PMOS limiter with its gate at vss, and no resistor sets any current.

| Pair | Equalizer (flavour, L, fins) | Limiter L (nm) | Onset peak at tt, ss, ff (V) | Cap at vdd, tt (µA) |
|---|---|---|---|---|
| 1 | slvt, 20 nm, 1 | 480 | 0.215, 0.175, 0.245 | 2.4 |
| 2 | slvt, 20 nm, 2 | 160 | 0.230, 0.193, 0.258 | 6.8 |
| 3 | slvt, 20 nm, 1 | 160 | 0.270, 0.233, 0.300 | 6.8 |
| 4 | slvt, 40 nm, 1 | 160 | 0.305, 0.268, 0.333 | 6.8 |
| 5 | lvt, 20 nm, 1 | 160 | 0.333, 0.295, 0.362 | 6.8 |
| 6 | lvt, 40 nm, 1 | 160 | 0.367, 0.333, 0.398 | 6.8 |
| 7 | rvt, 20 nm, 2 | 40 | 0.430, 0.400, 0.453 | 20.6 |
| 8 | rvt, 40 nm, 2 | 40 | 0.468, 0.440, 0.490 | 20.5 |
| 9 | sram, 20 nm, 2 | 40 | 0.515, 0.482, 0.537 | 20.6 |
| 10 | sram, 40 nm, 2 | 40 | 0.550, 0.522, 0.573 | 20.3 |

The onset peak is the vctrl of the steepest current rise in a DC sweep of one branch with its outputs at vdd and vss. The summed cap at vdd is 118 µA at tt, 69 µA at ss and 211 µA at ff, against 52, 37 and 89 µA on the built cell.

## How the figures were made

Every figure below comes from the ring deck (benches/ring_vco_tb.sp), one staircase a band, run through bench_ring.deck_job and spicerun.run by a script outside the repository on a scratch copy of the working tree of commit 4de36f0. The expected periods were probed once for each corner and supply on the built cell and lengthened by 15% for the candidates. Each staircase holds 22 points, 11 evenly spaced from 0.31·vdd to 0.67·vdd and 11 from 0.31·vdd to 0.62·vdd. The window gain error of a band is the worst of |secant/chord − 1| over the ten secants between neighbouring points, with the chord taken between the window's ends.

## Where each pair's gain lies

A staircase of band 17 at tt in 10 mV steps from 0.10 to 0.60 V, once with each of the built cell's pairs alone, gave bumps of gain that peak at 1.6 GHz/V near 0.24 V (slvt), 2.0 GHz/V near 0.32 V (lvt) and 3.4 GHz/V near 0.46 V (rvt), each about 80 mV wide at half height with a long tail above it. The three together rise by 0.78 GHz from 0.10 to 0.60 V against 1.09 GHz for the sum of the single pairs: the ring gains less per unit of equalizer current as the total grows, and the built cell's gain falls from 2.6 to 1.3 GHz/V between 0.46 and 0.50 V.

DC sweeps of one branch set the onsets. Going from slvt to lvt, rvt and sram moves the onset up by 60 to 85 mV a step, twice the length (20 to 40 nm) by 30 to 35 mV, and a stronger equalizer under the same cap moves it down and narrows the bump (two fins against one, about 50 mV). The onsets sit about 35 mV lower at ss and 28 mV higher at ff than at tt, while the window moves with vdd only, so the sum must be flat from about 0.18 to 0.53 V in terms of tt.

## Attempts

Candidates were screened on band 17 at tt, ss and ff (0.70, 0.665 and 0.735 V). Figures are the window gain error over [0.31, 0.67] and [0.31, 0.62] of vdd and the relative chord gain over [0.31, 0.67].

| Candidate | Change | tt (%) | ss (%) | ff (%) | Chord at tt (1/V) |
|---|---|---|---|---|---|
| Built cell | three pairs | 19.0, 18.6 | 18.8, 18.4 | 34.2, 36.9 | 0.785 |
| S1 | eight pairs, one-fin equalizers, caps of 240 to 80 nm | 18.8, 14.0 | 17.4, 12.8 | 21.4, 20.8 | 0.861 |
| S2 | S1 with diode-connected limiters on the top three pairs | 63.2, 46.6 | 56.0, 41.0 | 72.6, 53.1 | 0.742 |
| S3 | S1 with 160 nm caps below and 40 nm caps on the top three | 25.4, 27.7 | 19.5, 19.1 | 32.8, 33.2 | 0.858 |
| S4 | S3 with two-fin equalizers on the top three | 15.2, 8.6 | 11.2, 9.1 | 18.4, 22.6 | 0.981 |
| S5 | S4 with the 40 nm slvt pair behind 240 nm and a 20 nm cap on the top pair | 14.0, 11.5 | 13.3, 13.5 | 15.8, 19.0 | 0.953 |
| S6 | S4 and a ninth pair (sram, 40 nm, two fins, 40 nm cap) | 8.4, 9.2 | 9.9, 10.9 | 20.3, 23.2 | 1.008 |
| S7 | S6 with four fins on the first slvt pair and a 20 nm cap on the sram pair | 24.6, 25.8 | 14.9, 17.3 | 20.5, 22.7 | 0.944 |
| S8 | S6 and an early pair (slvt, two fins, 240 nm cap) | 18.8, 17.4 | 7.7, 8.3 | 20.1, 20.7 | 0.949 |
| S9 | S6 with its first pair replaced by that early pair | 22.5, 22.4 | 19.5, 21.5 | 23.7, 25.4 | 0.984 |
| S10 | S6 and an early pair of half that share (one fin, 480 nm cap) | 8.8, 9.5 | 10.0, 10.3 | 14.3, 17.4 | 0.962 |
| S11 | S10 and a sram pair of 60 nm | 11.3, 12.5 | 11.5, 12.7 | 15.3, 17.7 | 0.981 |
| S12 | S10 and an rvt pair of 60 nm between the rvt and sram pairs | 15.9, 18.1 | 14.3, 15.7 | not run | 1.034 |

The pair table above is S10, numbered 1 to 10 in onset order. The built cell was not changed: S10 is kept only in the scratch copy where it ran.

S10 is the candidate. What limits it at ff is the first secant (0.86 of the chord at 0.735 V): the onsets move up by about 28 mV at -40 °C while v_lo stays at 0.31·vdd, so the gain there is still rising. An earlier pair that fixes ff lifts the first secant at tt above the chord (S8, 1.19), and one that peaks below the window leaves a dip after it (S7, 0.75 at tt). Near the top, every candidate keeps a step of about ±8% between the rvt and sram pairs at tt and ss (secants 0.93 and 1.09 of the chord at tt).

Diode-connected limiters (S2) fail. The limiter's own threshold drop leaves the equalizer with little voltage as the swing narrows, so the top pairs add almost nothing above 0.45 V and the curve flattens (secants down to 0.27 of the chord at ff).

A DC estimate of the ring's gain was tried to place the pairs before any ring run, and dropped. The current of each branch at full swing shows a sharp cap where the ring's gain has a long tail, and a fit over partial swings, which matched the single pairs at tt, found no DC operating point at -40 °C for outputs at 0.6 and 0.4 of vdd and missed the collapse of S2. Every candidate above was therefore screened on the ring deck.

## Figures of S10

Bands 3 and 28 and the band that holds 5.0 GHz at each corner and supply ran as staircases of 22 points. Every band ran at the two thresholds of both windows for the span margin, with the steps taken from all 32 bands as bench_ring.steps_and_spans takes them. Run folders are under the scratch run folder (runs/file_gain and runs/file_ends).

| Corner, supply | Band at 5.0 GHz | window_gain_error, [0.31, 0.67] (%) | window_gain_error, [0.31, 0.62] (%) | window_span_margin, [0.31, 0.67] (%) | window_span_margin, [0.31, 0.62] (%) | Largest step (%) |
|---|---|---|---|---|---|---|
| tt, 0.665 V | 6 | 34.7 (band 3) | 32.2 (band 3) | 9.56 | 5.68 | 10.27 |
| tt, 0.735 V | 10 | 33.5 (band 3) | 37.9 (band 3) | 14.63 | 10.44 | 9.74 |
| ss, 0.665 V | 2 | 30.5 (band 2) | 37.4 (band 2) | 13.50 | 9.35 | 11.53 |
| ss, 0.735 V | 4 | 31.8 (band 3) | 31.8 (band 3) | 18.46 | 13.81 | 11.15 |
| ff, 0.665 V | 15 | 39.2 (band 3) | 17.3 (band 15) | 7.23 | 3.75 | 10.62 |
| ff, 0.735 V | 17 | 30.1 (band 3) | 29.1 (band 3) | 12.42 | 8.46 | 10.27 |

Band by band over [0.31, 0.67], the slow bands are near the target and the fast ones far from it: band 28 reads 10.6, 12.3, 13.2, 20.1, 18.8 and 13.4% in the order of the table, band 17 reads 10.0% at ss and 14.3% at ff, and bands 2 to 6 read 23.8 to 39.2%. In the fast bands the top pairs weigh more, so the secants between 0.56 and 0.63 of vdd rise to 1.2 to 1.4 of the chord while those in the middle fall to 0.85 to 0.9. The built cell was not run on the fast bands, so we have no figure of its own to compare there.

Bench ring at ff on this cell (`scripts/measure.py ring --corner ff`, run folder final/ring_ff):

| Row | ff | Built cell at ff |
|---|---|---|
| trim_gain_error | 11.6% (channel 7, band 19, 0.313 V) | 19.6% |
| ring_fall | 2.26% (band 0, 0.643 V) | 0.0008% |
| ring_startup | 1 | 1 |
| end_channels_inner | 1 | 1 |
| f_low (range_low) | 1.977 GHz | not compared |
| band_overlap | 65.0% | not compared |
| Gain at 5.0 GHz | 4.84 GHz/V (0.97/V) | 3.57 GHz/V |
| Least trim count difference | 72.6 | not compared |
| lock_span_above_min, lock_span_below_min | 9.6%, 9.7% | 12.4%, 6.0% |
| Bench ring CPU | 936 s | 615 s |

The cell fails ring_fall at ff. Band 0 falls by 2.26% above 0.64 V, because the ten caps pass 211 µA at vdd in the DC sweep against 89 µA on the built cell, past the conductance at which the ring's frequency peaks. The limits of the upper pairs must come down for this, which also suits the fast bands.

## Two corrections tried on the fast bands

Both were run at ss and 0.665 V only, on bands 3, 17 and 28 ([0.31, 0.67], then [0.31, 0.62]):

- S13, the lvt pairs behind 120 nm and the sram pairs behind 80 nm: 16.8 and 20.3% (band 3), 12.2 and 14.1% (band 17), 15.6 and 18.1% (band 28), against 27.8, 10.0 and 13.2% for S10 over [0.31, 0.67]. The worst band improves, and the slow bands lose a little.
- S14, the four upper pairs behind 60 nm: 20.3 and 18.9% (band 3), 22.8 and 7.0% (band 17), 21.4 and 12.7% (band 28). The gain sags above 0.63 of vdd (last secants 0.77 to 0.82 of the chord), so it suits only the narrower window.

## Thresholds

We keep v_lo = 0.31·vdd and v_hi = 0.67·vdd. Over [0.31, 0.67] the span margin is 7.2% or more at every corner and supply end. Over [0.31, 0.62] it falls to 3.75% at ff and 0.665 V and to 5.68% at tt and 0.665 V, and the gain error is no better.

## What was not run

On this cell, bench ring at tt and ss, the bands bench at ss with 0.30 fF wires, bench droop, the park check and jitter were not run, and the bank's weights were not touched. window_gain_error was screened on bands 3, 28 and the 5.0 GHz band and not on the product row's band set. The gate charge that vctrl drives is about 3.5 times the built cell's (840 against 240 fin·nm of equalizer gate a stage).

No cell of this route meets window_gain_error at 10% yet. The lever left is a set of limits that scales with the band, or fewer and softer pairs at the top, with the summed cap at vdd kept near the built cell's so that ring_fall holds.
