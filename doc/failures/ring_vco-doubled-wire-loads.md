# Ring VCO: band 0 misses 5.0 GHz at ss with doubled wire loads

In `make wireload` on commit 5a36966 (ss, every wire load at 0.30 fF), band 0 reached 4.93 GHz at the top of the control window against 5.69 GHz at 0.15 fF (bench loop's band table in each run), while band 31 at the bottom moved only from 0.655 to 0.651 GHz. No band then holds 5.0 GHz, so range_high misses, the ring module of bench blocks stops in its band pick and bench loop's calibration of channel 10 fails.

## Cause

Each output node carries 13 wire loads: its own, three on the equalizer nodes and nine on the bottom nodes of the switched-off bank. A bottom node's wire load reaches the output in series with its capacitor, which for all but the smallest capacitors is nearly its full value. Window-end tables of bench_ring at ss with 0.15 fF, each with one group of wire loads doubled, put band 0's top at:

| Wire loads doubled | Band 0 at the window top (GHz) | Change |
|---|---|---|
| none | 5.693 | |
| output node | 5.603 | -1.6% |
| equalizer nodes | 5.592 | -1.8% |
| bottom nodes of bits 0 to 3 | 5.420 | -4.8% |
| bottom nodes of the bit 0 to 3 extras | 5.393 | -5.3% |
| bottom node of bit 4 | 5.607 | -1.5% |

The groups add up to 15.0% (doubling all of them at once costs 13.5%), and the bank's bottom nodes take 11.6 points of it. Band 0's own load was 3.5 fF of fixed capacitance on top of the devices, so the fixed load set the top of the range and the bank only the bottom.

The same tables show a second flaw. The band weights had been fitted on the cell before it was doubled for noise, when the 0.23 fF on each bottom node took a larger share of a small capacitor. A linear fit of 1/f over the 32 codes of the landed ring at tt gives weights of 1 : 1.83 : 3.48 : 6.84 for bits 0 to 3, so bit 0 was too heavy and every carry too light.

## Fix

We took the fixed load down to 1.12 fF and moved the slow end onto the bank, whose capacitors are now fitted to the doubled cell. Band 0 then runs faster at every corner, while band 31 stays where it was at ff. The weights come from a linear fit of 1/f over the 32 codes at tt and ff with 0.15 fF and at ss with 0.30 fF. They are set so that the largest step, which falls on the carries into bands 1, 2, 4, 8 and 16, is as small as the range allows. Bits 2 and 3 and their extras got more fins to keep their switches' RC where it was. A first cut with the old capacitors scaled by 1.06 and a fixed load of 1.4 fF met the range but gave steps up to 11.4% at tt, and weights fitted at tt alone gave 12.3% at ss on the carry into band 16.

| Capacitor (fF) | Bit 0 | Bit 1 | Bit 2 | Bit 3 | Bit 4 | Fixed |
|---|---|---|---|---|---|---|
| Main, before | 1.16 | 2.06 | 3.76 | 7.14 | 14.6 | 3.5 |
| Main, now | 0.976 | 1.986 | 3.755 | 7.26 | 14.73 | 1.12 |
| Extra from band 16, before | 1.64 | 2.98 | 5.58 | 10.74 | | |
| Extra from band 16, now | 1.604 | 3.175 | 6.47 | 13.46 | | |

The fixed load is set by the band pick at ss with doubled wire loads, where band 0's centre must sit far enough above 5.0 GHz that band 1 is chosen. Among the values that meet it, 1.12 fF puts the 5.0 GHz lock point of ss in the middle of band 3 rather than low in band 2, where the curve is steepest. With 1.3 fF the ss lock fell in band 2 at 0.289 V with a relative gain of 1.36/V. The ff lock then sat in band 17 at 0.325 V with 0.73/V, against band 18 at 0.415 V with 0.84/V now. Interpolating the band tables of the two runs shows no value between them that suits both corners.

## Results

The runs are `scripts/measure.py blocks --only bench_ring` at each corner, with `--at cwire=0.30e-15` for the doubled wire loads. The band that holds 2.5 GHz is the pick of bench_ring on the window ends of the same run's band table.

| Figure | tt | ss | ff | tt, 0.30 fF | ss, 0.30 fF | ff, 0.30 fF |
|---|---|---|---|---|---|---|
| f_low (GHz) | 1.099 | 0.641 | 2.027 | 1.090 | 0.637 | 2.009 |
| f_high (GHz) | 11.49 | 7.762 | 16.82 | 9.601 | 6.415 | 14.28 |
| Band overlap (%) | 71.9 | 69.4 | 68.0 | 71.9 | 71.6 | 63.0 |
| Largest band step (%) | 9.28 | 10.72 | 9.31 | 9.28 | 9.40 | 10.44 |
| Least span margin (%) | 25.3 | 24.6 | 20.3 | 25.3 | 25.3 | 19.2 |
| Band at 5.0 GHz | 9 | 3 | 18 | 7 | 1 | 17 |
| vctrl at 5.0 GHz (V) | 0.360 | 0.349 | 0.415 | 0.324 | 0.316 | 0.385 |
| Kvco at 5.0 GHz (GHz/V) | 4.92 | 5.56 | 4.22 | 5.04 | 6.04 | 3.81 |
| Relative Kvco at 5.0 GHz (1/V) | 0.984 | 1.113 | 0.844 | 1.007 | 1.209 | 0.762 |
| Gain linearity (%) | 12.5 | 9.86 | 13.2 | 11.4 | 9.10 | 17.3 |
| Start-up | ok | ok | ok | ok | ok | ok |
| Ring power at 5.0 GHz (mW) | 0.361 | 0.208 | 0.633 | 0.364 | 0.211 | 0.641 |
| Band at 2.5 GHz | 19 | 12 | 29 | 19 | 11 | 29 |

Against the landed ring, band 0 at ss with doubled wire loads rose from 4.93 to 6.41 GHz, and f_low at ff fell from 2.067 to 2.027 GHz. With 0.15 fF the largest step is 9.3% at tt and ff and 10.7% at ss, against 9.2, 8.2 and 9.9% before (window-end tables of the landed ring), and at ss it falls on the step from band 0 to band 1. The top of band 0 at ff with 0.15 fF rose from 13.36 to 16.82 GHz, and the buffer and divider must be measured up to it. The same bench on the landed ring at ff with doubled wire loads gave a gain linearity of 17.4%, a largest step of 8.2% and an overlap of 71.7%, so only the step and the overlap moved there.

## Open

- Gain linearity at tt is 12.5% against 11.8% before, and 9.86% against 9.8% at ss. The worst band at tt is band 0 in both rings (11.85% before, 12.48% now). It now carries little linear load, so the onsets of the equalizer pairs show more strongly in its curve.
- Relative Kvco at 5.0 GHz is 0.84/V at ff against 0.73/V before and 1.11/V at ss against 1.17/V. The gain trim divides by the band's chord gain, so the crossover follows the ratio of local to chord gain, which is 0.91 at tt (0.984 against 1.084/V), 0.90 at ss (1.113 against 1.242/V) and 1.05 at ff (0.844 against 0.804/V). The loop's crossover spread has not been rerun on this ring.
- Doubling every wire load now slows band 0 at ss by 17% (7.76 to 6.41 GHz) against 13.5% before, because band 0 carries less fixed load. A switch placed between the output and its capacitor would hide the bottom nodes' wire loads, but a single NMOS passes only up to vdd less a threshold. In a trial with every switch moved to the top, band 0 at ss lost only 4.1% with doubled wire loads (7.09 to 6.80 GHz), but band 31 at ss tuned over 4% of its frequency and the ff probe stopped with "timestep too small". A transmission gate would load the output with a second junction for every bit, so it was not tried.

## On the equalizers behind PMOS limiters

The limiters slow the top of every band, so with 1.12 fF of fixed load and every wire load doubled at ss, band 0 reached only 5.73 GHz at the top of the window and held 5.0 GHz nearer its centre than band 1: the 5.0 GHz channel had no faster neighbour (end_bands_inner 0 in the `.ci/run` of commit 3c46107).

- Attempt 1, commit f78085d: the fixed load cut to 0.80 fF together with the rvt limiter doubled. Band 1 held 5.0 GHz (6.00 GHz at the top of band 0), but the ring noise bench stopped at tt on a frozen operating point, so the cell was not kept.
- Attempt 2, the built cell: the fixed load cut to 0.80 fF alone, and the ring noise deck given nodesets on the equalizers' inner nodes (design note on the ring noise bench's equalizer nodes). Bench bands at ss with 0.30 fF, run alone on the working tree of this change (`scripts/measure.py bands --corner ss --at cwire=0.30e-15`): f_high 5.987 GHz, band_5g 1, end_bands_inner 1. The window ends of every band at ss with 0.30 fF, from the same deck: band 0 4.77 to 5.99 GHz against 4.55 to 5.73 GHz with 1.12 fF.
