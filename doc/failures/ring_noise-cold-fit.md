# Ring noise bench stopped on the PSD fit at -40 °C

Bench `blocks` at the ss process, 0.665 V and -40 °C (ss passives) calibrated to band 1 and vctrl 0.309 V, and the ring's noise bench then stopped with "PSD fit gives W = 4.06e-10, F = 1.69e-22, no white part or no 1/f part at 1e+03 Hz". Three of the 32 frozen points (3, 10 and 12) gave flat spectra of 4e-10 A²/Hz into out_p and up to 5e-8 A²/Hz into out_n, where the other points show a white level near 1e-23 A²/Hz. The fit was right to refuse them.

Listing every generator at those points showed that the noise came from the gate-current shot noise (igd and igs) of Nbuf_tail and Nbuf_bias, the bench's own buffer input that loads out_p and out_n. Their operating point was absurd, with buf_bias at 2.9e17 V, buf_tail at 4.6e23 V and 2e16 A out of Vload, while the ring's nodes and its supply current (0.39 mA) were normal. Newton accepted that solution without gmin stepping, because BSIM-CMG returns zero conductance at such voltages and the relative tolerance is then met. The log held no error line, so the runner passed it.

The same frozen voltages, run through the operating point of the old deck, place the buffer off the rails at these points:

| Point | Band, vctrl | Frozen points off the rails |
| --- | --- | --- |
| ss, 0.665 V, -40 °C | 1, 0.309 V | 3 of 32 |
| ss, 0.735 V, -40 °C | 4, 0.369 V | 1 of 32 |
| tt, -40 °C | 8, 0.358 V | 1 of 32 |
| ff, 0.665 V, -40 °C | 13, 0.345 V | 2 of 32 |
| ff, 0.665 V, -40 °C | 12, 0.297 V | none |
| ff corner | 16, 0.329 V | none |

The failing points do not move when the sensitivity weights of the deck change by up to 1e-5, so the frozen stage voltages decide them.

## Fix

- The deck sets a nodeset on the buffer input (buf_bias 0.4 V, buf_tail 0.1 V, buf_dp and buf_dn at vdd). With it every frozen point of the six runs above came out inside the rails, and so did those of five of them with the weights scaled by 1 ± 1e-6 and 1 + 1e-5. Point 3 at the ss point then gave W = 9.5e-24 A²/Hz and F = 7.2e-18 A² into out_p, with a low-frequency slope of -0.995.
- The deck writes its operating point, and the script stops when a node other than a branch current or a scaled clamp output lies more than 0.1 V outside the rails. A broken solution now fails by name before any spectrum is read.
- The PSD fit is a non-negative least squares on the white and 1/f columns. Each part must reach 0.1% of the PSD at the end of the band where it is largest, which replaces the old demand that the flicker at 1 kHz exceed a tenth of the white level. A valid spectrum with its flicker corner below 100 Hz was refused before and now fits. On the runs below the constraint was never active, and the smallest flicker at 1 kHz was 11 times the white level, so the old fit would have passed every sane spectrum. On the 288 spectra of a tt run the new fit gives the old W and F exactly.

## Results

Every point runs with the passives of its process corner. Band and vctrl come from the model's calibration of channel 10 in a `blocks` run at the same point, except at the ff corner, where a ring sweep of every second band at the window ends and centre chose them. The ring's jitter goes through the loop of that calibration. At the ff corner it goes through the loop of the ss point at 0.665 V, which is an approximation since Kvco and the trimmed pump current differ.

| Point | Band, vctrl | Ring frequency (GHz) | ring_pn_white_rad2hz | ring_pn_flicker_rad2hz2 | Fit misfit | Ring jitter (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| ss, 0.665 V, -40 °C | 1, 0.309 V | 5.025 | 1.76e4 | 5.68e9 | 3.8% | 2.06 |
| ss, 0.735 V, -40 °C | 4, 0.369 V | 5.016 | 1.15e4 | 5.62e9 | 18.9% | 1.73 |
| tt, -40 °C | 8, 0.358 V | 5.003 | 9.22e3 | 3.50e9 | 13.1% | 1.49 |
| ff, 0.665 V, -40 °C | 13, 0.345 V | 5.000 | 7.80e3 | 2.07e9 | 12.6% | 1.35 |
| ff corner | 16, 0.329 V | 5.016 | 6.04e3 | 2.76e9 | 33.5% | 1.22 |

The misfit is the largest relative misfit over all spectra up to the carrier. At ff, at ss with 0.735 V and at tt it sits at the top of the band, where the node noise rises above the fit. The ff figures agree with the last `.ci/run` of the bench (6.05e3 rad² Hz, 2.74e9 rad² Hz², 33.0%).

Only the run at ss with 0.735 V went through `blocks` whole, with a total jitter of 1.97 ps. At the three other cold points `blocks` stops after the ring, in the pump's noise bench. At ss with 0.665 V and at tt it finds no operating point for a .noise run (gmin and source stepping fail, then "timestep too small"), and at ff with 0.665 V it reports a low-frequency excess falling as f^-0.57. The ring's figures there come from the ring's bench run alone at the calibrated band and vctrl. At tt it ran at 0.358 V from a ring sweep, within 0.5 mV of the calibration. The pump's failures are not traced here.
