# Droop detector: the long tap does not fit on an inverter chain

The droop detector has a second output, late_long, for the hand-over and the out_wait cycles after its Close. A second TSPC flop of the same structure as late's samples UP at a longer delay of ref, and both flops are now one subcircuit (droop_det_flop) instanced twice. The long delay is a buffer, two RC sections of 31.5 kΩ and 10 fF (times rscale and cscale) with slvt inverters behind them, and a two-inverter sharpener in front of the flop's clock. A small device resets each RC section while ref is low. The tap adds 35 devices to the detector's 53.

## Bounds

The long tap's threshold lag must lie above the lag of the pull-in from one fine tap of frequency error, so that the pull-in never sets late_long, and below the lag that a 10% droop adds in one reference period, so that a droop during or just after a hand-over is still seen. Bench droop checks it at the corner's supply and 10% below it, with 20 ps or more to each bound (row droop_long_tap_margin).

- The low bound is an allowance of 275 ps at every corner, the top of the 245 to 275 ps of pull-in that the architecture gives for ff (section Holding lock over the supply range). The pull-in is a loop figure that bench droop cannot measure, so it is taken at its limit, as the static phase error and the ramp's lag are for late.
- The high bound is the ring's relative fall at 5.0 GHz, with vctrl held at the drooped supply, times the 4 ns reference period, as the architecture derives 740 ps at ff. The divider's edge truly lags by fall/(1 − fall) periods, so this bound is the stricter of the two forms.

| Corner | Ring fall (%) | Low bound (ps) | High bound (ps) |
|---|---|---|---|
| tt | 18.29 | 275 | 731.6 |
| ss | 16.09 | 275 | 643.6 |
| ff | 18.97 | 275 | 758.7 |

The window is narrowest at ss, where the ring falls least, and its low end binds at ff, where the delay is shortest. The tap's threshold lag must therefore spread by less than 2.11 from its least at ff to its greatest at ss. The threshold lag is the clock's delay less UP's fall and the flop's setup, and these two spread with the logic, so the clock's delay itself has even less room.

## Delay choice

An rvt inverter chain tracks the logic: late's chain spreads 2.5 times in t_late from ff to ss and 3.0 times to ss drooped, and its threshold lag 3.9 times (118 to 464 ps in the last CI run). Continued to the long tap, it cannot fit at ss. An RC delay spreads with rscale times cscale, 1.83 from ff to ss, and barely with the supply, because the inverters switch near the same fraction of vdd at both supplies. The two sections switch on opposite edges, so a shift of the inverters' switching point lengthens one and shortens the other. slvt inverters keep the part of the delay that tracks the process and the supply small.

The attempts below were run one corner and supply at a time with the edges aligned (one cycle, t_long from ref's midpoint to the long flop's clock midpoint) unless a threshold is given. Where no threshold was run, it is estimated as t_long less UP's fall and late's measured setup at that corner.

| Attempt | Delay | ff t_long (ps) nominal, drooped | ss t_long (ps) nominal, drooped | Result | Run |
|---|---|---|---|---|---|
| 1 | rvt buffer, 2 × (37.5 kΩ, 10 fF), rvt inverters, sharpener | 502.1, 550.2 | 940.9, 1003.1 | estimated ss thresholds 798 and 843 ps, far above 643.6 ps | /work/runs/droop/try1 |
| 2 | as 1 with 25 kΩ | 363.5, 403.9 | 693.2, 750.7 | a fit over 1 and 2 leaves 20 ps at best, at about 27 kΩ | /work/runs/droop/varA |
| 3 | as 1 with slvt inverters, 37.5 and 25 kΩ | 460.3, 464.6 and 322.4, 327.2 | 855.7, 866.4 and 606.2, 617.7 | supply term down to 1 to 2%, a fit leaves about 32 ps | /work/runs/droop/B1_37.5k, B1_25k |
| 4 | slvt, RC straight off ref, no sharpener | 320.8, 326.8 (25 kΩ) | 619.6, 638.3 | ref loaded, t_late moved to 211.0 and 532.4 ps, rejected | /work/runs/droop/B2_25k |
| 5 | slvt, one-fin buffer, 32.5 kΩ | 427.5, 433.0 | 805.3, 819.8 | buffer adds its own spread, estimated 332 and 663 ps | /work/runs/droop/C1 |
| 6 | slvt, three-fin buffer, 32.5 kΩ | 405.2, 409.7 | 755.9, 767.0 | estimated 308 and 613 ps, but t_late moved by 1.1 and 2.1 ps | /work/runs/droop/D1 |
| 7 | slvt, one-fin and four-fin buffer, 33 kΩ, no sharpener | 398.7, 403.0 | 740.1, 750.0 | bench droop at tt read a threshold between 348 and 438 ps against 451 ps estimated | /work/runs/droop/D2, tt_D2_stopped |
| 8 | as 7 with a two-inverter sharpener | 411.9, 417.0 | 763.9, 775.7 | thresholds 325.1, 320.2 (ff) and 628.5, 631.2 ps (ss), 12.4 ps under the ss bound | /work/runs/droop/D3 |
| 9 | as 8 with 32 kΩ | 401.0, 406.1 | 744.2 in the first cycle, 728.5 after it | bench droop at ff gave a margin of 34.3 ps, stopped at ss | /work/runs/droop/ff_D3, ss_D3_stopped |
| 10 | four RC sections of 16 kΩ | 450.1, 461.3 | 874.3, 901.4 | thresholds 363.3, 368.5 (ff) and 742.9, 757.0 ps (ss), a fit leaves about 17 ps | /work/runs/droop/E4 |
| 11 | as 9 with a reset device on each section | 403.1, 408.1 | 747.1, 758.9 | thresholds 316.3, 315.3 (ff) and 615.7, 614.5 ps (ss) | /work/runs/droop/F1 |
| 12 | as 11 with 31.5 kΩ | see below | see below | bench droop, below | /work/runs/droop/ff, ss, tt |

Attempt 7 failed because a flop clocked by a slow edge starts to evaluate well before the clock's midpoint, so its setup follows the slow stage and not the flop. Its clock delay also moved by about 6 ps with the lag, as UP coupled into it through the flop's clock gates. The sharpener restores a setup close to late's (14 ps at ff against 18 ps).

Attempt 9 showed a memory at ss. With a time constant near 440 ps, each section still held about 1% of vdd from the previous edge after the 2 ns half period, so every cycle after the first was 15.5 ps shorter (0.3 ps at ff). The threshold search then mixed the first cycle of a run with later ones. More and shorter sections (attempt 10) settle, but their extra inverters spread with the process. A reset device on each section (an NMOS from r1 to vss driven by the buffer's first stage, a PMOS from vdd to r2 driven by its second) returns both sections within a few picoseconds of ref's falling edge and is off through the timed edge, so the delay no longer depends on the previous cycle (0.07 ps at ss).

## Results

Bench droop was run once at each corner with the final circuit (attempt 12), one ngspice run at a time (PROCESSES set to 1 for these runs only).

| Figure | tt | ss | ff |
|---|---|---|---|
| t_late_long, nominal, drooped (ps) | 549.6, 557.8 | 737.2, 749.0 | 397.6, 402.6 |
| long threshold lag, nominal, drooped (ps) | 445.0, 443.6 | 605.8, 604.6 | 310.8, 309.8 |
| low bound, high bound (ps) | 275, 731.6 | 275, 643.7 | 275, 758.7 |
| long_tap_margin_ps | 168.6 | 37.9 | 34.8 |
| bound and supply of the least margin | low, drooped | high, nominal | low, drooped |

The tap moves by 1.3 to 1.6% with the 10% droop, against 20 to 22% for late's chain. Late's figures moved by less than the threshold search's 5 ps resolution: detect_margin_ps is 134.5, 292.2 and 32.4 ps at tt, ss and ff against 135.3, 289.4 and 33.0 ps in the last CI run, and t_late grew by 0.4 to 1.0 ps because the tap's buffer loads ref. The tracking ratio (1.223, 1.073, 1.444) did not move. The bench's CPU time grew from 194, 325 and 183 s to 353, 544 and 335 s at tt, ss and ff.

## Open points

- The 275 ps allowance is the architecture's ff figure. A linear loop with the ramp's Ka from the last CI run (zero 2.2 MHz, pole 46 MHz) peaks at 10.8 ns of lag per unit of relative frequency step at ff, 11.8 ns at tt and 15.6 ns at ss, and the ring's relative gain at 5 GHz is higher at ss (1.00/V against 0.72/V at ff). If a fine tap is a fixed share of the control window, the pull-in from one tap could reach about 1.8 times the ff lag at ss, near 500 ps, which leaves about 100 ps below the tap's 605 ps there. The model's hand-over cases should print the pull-in's lag at every corner so that the allowance can be checked.
- Neither the static phase error nor the ramp's lag is added to the pull-in allowance. Adding both (85 ps) would need a threshold lag that spreads by less than 1.64 from ff to ss, against 1.96 for this tap.
- The delay spreads with rscale times cscale. At a crossing of ss devices with fast passives the tap is expected to sit nearest its low bound. `make crossings` was not run.
- pll_core still instances droop_det with five nodes, so the core's port check fails until late_long is wired in. The cost of the 35 extra devices in the loop deck was not measured.

## Stop at ff, 0.632 V, -40 C with slow passives (fix taken out with the tap)

Bench blocks at ff, 0.665 V, -40 C with resistors 20% and capacitors 10% high, run alone on commit cdbe956, stopped in its supply table: the detector deck at 0.632 V (0.95 of that supply) found no operating point, with gmin and source stepping failing and "trouble with node ref". The same deck with plain Newton ahead of gmin stepping ran through (t_late 320.5 ps, long tap 691.6 ps). The deck then took its start from start.spice, as the pump deck does: first straight to gmin stepping as before, and plain Newton only after a stop. At the ff corner the first start ran, with t_late 208.2 ps as before. That change went out with the tap (below), and the single-tap deck is the one of commit 4de36f0.

## Taken out of the core

The tap was built into droop_det and placed in pll_core with the window comparators (commit e3937c8). The .ci/run of commit ec867b4 judged it at every corner: droop_long_tap_margin 168.6 ps at tt, 37.9 ps at ss and 34.8 ps at ff, against 20 ps, with every other droop row as before (detect margin 134.5, 292.2 and 32.4 ps, tracking ratio 1.223, 1.073 and 1.444). The same run's lock run at ff stalled at all four step limits (design note on the loop run stalled at ff), so the core went back to the single-tap detector of commit 4de36f0, and circuits/droop_det.sp with it. The tap's design above stands, to be placed with the hand-over once the lock run at ff no longer stalls on a changed deck.
