# CI over its time

The CI run of commit 779fce1 took 3454 s on the 8-core machine, against the aim of under 50 minutes. Sign-off's spec check took 2564 s and its fault check 858 s. That run failed on the logic bench, whose saved ring table was still sized by a constant that the model had renamed, so the lock-drift fault's logic run ended at once and the fault check ran a little short.

## Where the time goes

Each bench was run alone at tt on 2026-12-23 with `build/venv/bin/python scripts/measure.py BENCH --corner tt --folder build/run/time/BENCH_tt` under `/usr/bin/time`, on commit 797baa2 with a helper's PFD runs beside it.

| Bench | Wall (s) | CPU (s) |
|---|---|---|
| loop | 1666 | 2514 |
| blocks | 346 | 1359 |
| divider | 316 | 316 |
| ring | 116 | 195 |
| pump | 118 | 118 |
| buffer | 103 | 102 |

- Bench loop is the chain that sets the spec check's time. Its model inputs took 3.5 minutes, the model's calibration 70 s, the three free-running runs 2.2 minutes and the 250 ns lock run 24 minutes.
- In bench blocks the ring's model grid (32 bands at 19 points, 39 decks) is about half of the CPU time. The inputs took 196 s, set by the grid and by the bias bench and the divider's first edges in turn, then the model sweep 61 s and the ring gain check 89 s, with the ring noise bench (165 s of CPU) beside them.
- The fault check reruns a row's bench at every corner. Bench blocks at three corners for `filter_c2_ratio` is about 4100 s of CPU, and the flow for `flow_route_iterations` takes about 5 minutes on its two cores, most of it in one thread.
- At ff the lock run has stalled at 4 ps in most runs on the re-centred ring, and each stall costs its partial run before the retry (design note on the loop run stalled at ff).

## Changes

- The buffer bench runs its rates and its 16 mismatch seeds four at a time. At ff it took 36 s against about two minutes before, with the same figures (duty_out_deviation_pct 0.60%, duty_div_deviation_pct 0.24%).
- Row `end_channels_inner` now runs at the corner's own wire load, which is the ring bench's own run, and `end_channels_inner_wire2` at 0.30 fF.

## Tried and not kept

30 ns slices of the tt lock deck, from the same start:

| Slice | Steps | CPU (s) |
|---|---|---|
| as in the bench, 4 ps | 7588 | 131 |
| `.option bypass=1` | 7588 | 129 |
| 5 ps step limit | 6181 | 127 |
| calibration counter's bits 1 to 9 taken out | 7588 | 109 |

- A longer step limit takes 19% fewer steps but more Newton iterations on each, so it saves 3%.
- The counter's nine ripple bits are static in the lock run and cost 17% of it. Taking them out would leave the lock run without the netlist that the product has, so they stay.
- A flow run meant for eight cores still ran on two (its log says so), in 302 s with the same figures, so the effect of more cores was not measured. Since the flow's CPU time was only 1.4 times its wall time, little is expected from it.

## The CI run of commit 4c6c607

`.ci/run` on a clean clone of commit 4c6c607, with an empty HOME, took 4305 s and ended SIGNOFF PASS. The spec check took 3114 s and the fault check 1159 s. The run's own folders show how the spec check spent its time.

- Sign-off ran eight bench jobs at once, in the order that signoff/pll.toml lists the benches: the three loop runs, the three blocks runs and the ring runs first. Buffer, divider and pump waited for free slots.
- Each loop bench took 12.7 minutes for its model inputs, against 3.5 minutes alone. The blocks benches run at niceness 10, but their many ring decks still took a share of the cores while the loop benches built their own ring tables.
- The lock runs took 25 minutes at tt and ss. At ff a free-running run stalled at 4 ps, so the ff lock run ran at 3.7 ps and ended last.

Two changes followed that run: the block benches now run at niceness 19, so that they take almost nothing from the loop benches while these build their tables, and the short benches are listed ahead of bench blocks, so that they do not wait for its slots. Neither changes a figure, and no whole `.ci/run` has been made with them yet. The loop bench's model inputs, which repeat those of bench blocks at the same corner, remain the largest share of CPU time that is not a lock run.

## Solver and flow cores

Measured on 2026-12-23 on commit fe18206, each pair run at once on an otherwise idle machine:

| Deck | Sparse 1.3, CPU (s) | KLU, CPU (s) | Steps or figures |
|---|---|---|---|
| lock deck, 30 ns slice at tt from the calibration of `measure.py loop --calibration-only` | 154 | 140 | 7588 steps both; vctrl at 30 ns the same to 1e-8 V |
| ring deck, band 15 at 19 points from 0.1 V at tt | 31.2 | 27.7 | the same frequencies |
| divider deck, N = 19 at tt | 40.0 | 38.7 | the same counts; power 1.97606e-2 against 1.97605e-2 mW |

- The lock, ring and divider decks now set `.option klu`. Bench ring at tt printed the figures of the CI run of commit 4c6c607 with it, to the printed digits, and so did bench divider. The decks with .noise keep Sparse, which KLU breaks.
- The flow's config.mk set `NUM_CORES = 2` with a plain assignment, which overrides a value from the environment, so the run meant for eight cores above ran on two. The flow now takes `nproc` cores and run_flow.py runs at niceness 19, as the block benches do. On the idle machine the flow took 233 s of wall time and 499 s of CPU, against 311 s and 434 s on two cores, with the same setup and hold slack, route violations, cells, area and power. The detailed route is most of the rest: 148 s of wall time on two cores.

## The CI run of commit 5ba5dc2: the flow starved at the lowest priority

`.ci/run` on a clean clone of commit 5ba5dc2, with an empty HOME, ran its spec check in 2109 s, against 3114 s on commit 4c6c607, and 29 of its 32 items passed. The three flow rows gave no value: sign-off started bench flow at the run's start, beside the loop benches' model inputs and the ring decks, and at niceness 19 it got so little of the processor that it had not finished when sign-off's time-out for the bench ran out after 20 minutes (its flow.log was last written 20 minutes after it started). Alone on the idle machine it had taken 233 s.

The flow now runs at normal priority, on every core, as it did at two cores in the run of commit 4c6c607, where it finished. Its 500 s or so of CPU time is a small share of the spec check's.

The fault check of that run took about 14 minutes, most of it in `filter_c2_ratio`, which reruns bench blocks at three corners two at a time, so the third corner ran alone for 6 minutes on a machine that it left half idle. Bench blocks alone at tt, on the same tree, ran its model inputs in 3.9 minutes, the ring's model grid done after 2.7 minutes and the divider's first-edge job, which waited for one of three slots, after 3.4 minutes. The model's sweep took 1 minute, the ring-gain check 1.7 minutes at ff in the fault run, one lock point after another, and the ring noise bench 2.6 minutes beside them. Three changes follow, none of which changes a figure: bench blocks and bench loop start all five model-input jobs at once, the ring's grid runs six decks at a time in place of four, and the ring-gain check runs four lock points at a time. With the last two alone, bench blocks at tt took 394 s of wall time and 1642 s of CPU and printed the same figures, to every printed digit, as the run before them.

## The CI run of commit f17eac3

`.ci/run` on a clean clone of commit f17eac3, with an empty HOME, took 3026 s and ended SIGNOFF PASS: 26 s over the aim. The spec check took 2131 s and the fault check 870 s; the rest is set-up.

- The loop benches had their model inputs after 9.3 minutes, against 7.3 in the run of commit 5ba5dc2, with the flow now taking its share at normal priority beside them. It finished inside its time-out.
- Their lock runs took 18.2 minutes at tt, 17.8 at ss and 20.3 at ff. At ss and ff a free-running run stalled at 4 ps, so those lock runs ran at 3.7 ps, and the ff lock run ended the spec check, 35.5 minutes after the start.
- In the fault check, bench blocks at tt and ss for `filter_c2_ratio` ran in 8.9 minutes, beside the flow of `flow_route_iterations`, which at normal priority took the cores ahead of them for its first 6 minutes. Bench blocks at ff then ran alone for 5.6 minutes, the ring noise bench its last 2.6 minutes after the model's sweep and the ring-gain check had ended.

What is left to take: the flow of the fault check ahead of the blocks benches, which a priority between the two would share out, and the ring noise bench at the end of each blocks run. The ring deck's staircase (design note on the ring deck's settling window) would also take about an eighth off the ring's grid, but it moves every figure of the ring table. None of these has been run yet.

## Bench blocks at ff alone, and the ff loop bench ahead

Bench blocks was run alone at ff on 2026-12-24 on an idle machine, with `build/venv/bin/python scripts/measure.py blocks --corner ff --folder ...` under `/usr/bin/time`, on commit e14a685 and then with the first two changes below. The times are from the run folders' file times, in seconds from the start.

| Stage | e14a685 | with the changes |
|---|---|---|
| ring grid (38 decks, six at a time) | 8 to 226 | 8 to 202 |
| PFD, pump and 16 mismatch seeds, one after another | 0 to 184 | 0 to 176 |
| divider's first edge, six runs | 0 to 250, one at a time | 0 to 99, three at a time |
| model sweep | 250 to 322 | 202 to 276 |
| ring gain check | 323 to 359 | 277 to 314 |
| ring noise kick run | 251 to 381 | 204 to 340 |
| ring noise, 32 frozen points | 381 to 427, two at a time | 340 to 370, four at a time |
| whole bench, wall (CPU) | 428 s (2077 s) | 371 s (1816 s) |

Both runs printed the same figures, to every printed digit, except the bench's own CPU times. In the fault check, bench blocks at ff ran alone for 5.6 minutes in the run of commit f17eac3, so this is its tail there. The ring noise bench's kick run, one transient of 136 s, is now the last step.

The third change was the loop benches' priority. In the CI runs of commits 4c6c607 and f17eac3 the ff lock run ended last, after a stall at 4 ps made it run at 3.7 ps, and all three loop benches finished their model inputs together, after 9.3 minutes in the run of f17eac3. The loop benches at tt and ss were set to niceness 5, so that the ff bench would build its model inputs first. None of the three changes moves a figure.

## The CI run of commit 95afe88: a slower machine, and the priority undone

`.ci/run` on a clean clone of commit 95afe88, with an empty HOME, on 2026-12-24 took 3633 s and ended SIGNOFF PASS. The spec check took 2543 s and the fault check 1054 s.

- The ff loop bench had its model inputs after 7.2 minutes, but tt and ss took 12.3 and 11.8 minutes, against 9.3 for all three in the run of f17eac3: at niceness 5 they lost more of the processor to the block benches at 19 than the ff bench gained. The ff lock run stalled at 4 ps after 1.4 minutes and ran again at 3.7 ps, and the ss lock run ran at 3.7 ps after a stall. The ss and ff lock runs ended the spec check at 42.4 minutes.
- The ff lock run took about 26 minutes for 69471 steps at 3.7 ps, 22 ms a step, where the same run took 20.3 minutes in the run of f17eac3. The whole machine is slower than the one of that run: bench blocks at ff alone on this machine printed model_cpu_s = 74.0 and ring_noise_cpu_s = 220 (commit e14a685, the same code as f17eac3), where the CI run of f17eac3 printed 61.8 and 194 for the same work under load. So this machine gives about 15 to 20% less per CPU second, and every part of CI takes that much longer.
- In the fault check, bench blocks for `filter_c2_ratio` ran 11 minutes at tt and ss, then about 6.5 minutes at ff.

The priority of the loop benches is undone. Three changes follow, with the two of commit 95afe88 on bench blocks kept:

- The ring noise bench's kick run, its longest step, is split over two runs side by side, each from its own settled start, the second taking the kicks of the second half of the cycle. Bench ring noise alone at ff (band 18, vctrl 0.41467 V) took 124 s of wall time against 166 s for the same part of bench blocks before, with the two kick runs ending after 92 and 90 s. The figures move a little, since each run's kicks land on their own phases: the white term by -0.3% (5464.7 to 5446.0 rad²Hz), the flicker term by -1.0%, the spot noise at 1 MHz by -0.02 dB and the ISF's rms by -0.1%. The floor is now the rms of eight windows, four of each run.
- The ring grid runs eight decks at a time, so a bench blocks run alone takes every core.
- The flow runs at niceness 10, below the loop benches and above the block benches, with a time-out of 40 minutes.

## The CI run of commit 11dc039, with droop tracking

`.ci/run` on a clean clone of commit 11dc039, with an empty HOME, on 2026-12-24 took 3393 s and ended SIGNOFF OPEN, with ramp_freezes and droop_cases failing on the pending list. The spec check took 2350 s and the fault check 979 s. Since the run of commit f17eac3 bench blocks had gained the supply table and the model's droop cases, 3.2 to 3.8 CPU-minutes a corner that run in the spec check and again in the fault check, and bench droop had joined the spec check. The make droop-run of commit 93c7726 ran beside it at the lowest priority.

An estimate from the benches' CPU times puts the two checks' CPU time near eight cores' worth of their wall time, so a cut in CPU time anywhere shortens CI, and the loop benches' model inputs lie on the path to their lock runs. Two changes follow, and neither moves a figure.

- Bench loop tables only the bands that the band search can reach for channel 10: a first sweep of every band at the middle of the window, then the model's grid for the bands that the search sets on its way to the slowest band at or above 5.0 GHz and to each neighbour of it, with the neighbours that it counts last. The model stops with the band's name if its search selects a band that its file leaves out, and the bench then adds that band and calibrates again. `scripts/measure.py loop --calibration-only` at tt, ss and ff, run at once on an idle machine, tabled 9, 7 and 7 bands, added none, and gave band 9, 3 and 18, pump codes 13, 12 and 20, ring gains 4.781, 5.342 and 4.269 GHz/V and lock points 0.3611, 0.3493 and 0.4147 V, the figures of the CI run of commit 11dc039. Each took 806 to 913 s of CPU and 343 to 348 s of wall time, inputs and calibration together. The PFD deck, one transient of 46 ns at 1 ps, is now the longest input job.
- The ring deck sizes each point's transient for five cycles at the speed that the band before it in the same deck reached at that point, with 10% to spare, and runs the full length only where that run holds fewer than five rising edges after the settling time. ngspice takes the same steps up to the end of the shorter run, so the table is the same. The model's grid at tt gave a ring table identical to the byte to that of the deck before, with no full-length rerun, in 911 s of CPU against 958 s.

A shorter lock run was not made. Its lock figures are taken over the last 20 reference cycles, and the phase step settles about 100 ns into the run, so a 200 ns run would read the frequency error 50 ns closer to the step. With the crossover near 10 MHz, the decaying part of the error there would be several times larger than at 250 ns, where the runs read 13 to 34 ppm against 100 ppm. This is an estimate, and no short run was made.

## The CI runs of commits 0d8bad0 and 108e65f

`.ci/run` on a clean clone of commit 0d8bad0, the first with the two changes above, took 4013 s and ended SIGNOFF FAIL: the model's phase step at ff stopped on band 8, which the loop's ring table left out. In the step mode the model ran the whole loop beside the step, and the whole loop's own search from reset selected band 8; at tt and ss band 8 happened to be tabled. The modes that run parts of the loop alone now hold the whole loop in reset, and the step output at tt on a complete table was the same to the byte with and without it. That run is no measure of the changes' time: model and logic runs for the droop fixes ran beside it, and its spec check took 2629 s and its fault check 1295 s.

`.ci/run` on a clean clone of commit 108e65f, with an empty HOME and nothing run beside it, took 3372 s and ended SIGNOFF PASS. Its spec check took 2215 s and its fault check 1068 s. From the run folders' file times:

| Stage | tt | ss | ff |
|---|---|---|---|
| loop bench's model inputs done (s) | 315 | 318 | 326 |
| lock run started (s) | 566 | 613 | 683 |
| loop bench done (s) | 1848 | 1804 | 2128 |
| blocks bench done (s) | 1758 | 1746 | 1772 |

Sign-off started the logic bench, the flow and the three loop and three blocks benches first, and the short block groups as slots came free, so the short benches ran in one or two slots beside the long ones and bench droop at ss ended the spec check 87 s after the ff loop bench. The free-running runs took 4 to 6 minutes under that load, against 2.2 alone, and at ff one stalled at 4 ps, so that lock run took 69477 steps at 3.7 ps, 24 minutes. The lock runs took about 23 ms a step under load, against about 20 alone. The loop bench at ff, with the whole lock run, now sets the spec check, and the fault check, in which bench blocks runs at three corners, takes the rest. Neither is cut further here, and CI stays over its aim.

`signoff run signoff/pll.toml --release` on the same commit, in a clean checkout with nothing but document edits beside it, took 2828 s (spec check 1818 s, fault check 1009 s) and printed the same figures. Its lock runs took 15.9 to 18.6 minutes against 19.9 to 24.1 in the CI run, for the same steps, and its ff lock run also ran at 3.7 ps after a stall. The same work thus spans about 450 s from one run to the next on this machine, and the CI run's set-up and tests add about 90 s.

## Where the CPU time goes

The runs above show that a spec check holds about as much CPU time as eight cores give in its wall time, so a cut anywhere counts, while the loop bench at ff sets a floor. Every bench was run at tt on 2026-12-24 on commit 0e46ca7, in a scratch copy whose `spicerun.run` timed each ngspice run with `/usr/bin/time` (the copy was not committed). Bench blocks ran alone, and the five short groups then ran together.

| Bench and its runs | CPU (s) |
|---|---|
| blocks, whole | 1886 |
| its ring grid, 38 decks | 828 |
| its divider first-edge runs, six | 228 |
| its ring noise, two kick runs and 32 frozen points | 202 |
| its PFD deck at the corner, and at the drooped supply | 99 and 86 |
| its supply table's ring and detector decks | 106 |
| its ring-gain check | 120 |
| its model sweep and droop cases, in Icarus | 71 and 45 |
| divider, whole (first-edge runs 206) | 414 |
| ring, whole (window ends 98, fine sweeps 106, start-up 35) | 245 |
| droop, whole | 201 |
| pump, whole (PFD deck 105) | 162 |
| buffer, whole | 134 |

- `.ci/run` on a clean clone of commit 0e46ca7, whose benches are those of commit 108e65f and whose changes are in documents alone, took 3797 s and ended SIGNOFF PASS, with a spec check of 2344 s and a fault check of 1381 s, 425 s more than the run of commit 108e65f for the same work.
- Sign-off starts the runs in the order of the rows that need them, the specification's rows first. Bench blocks and bench loop at three corners, the logic bench and the flow take the eight slots at the start, and the short groups follow in the order of the own rows. In the CI run of commit 0e46ca7 the short groups ran at the niceness of bench blocks, whose ring decks took almost all of the processor from them. Bench ring with doubled wire loads at ss took 923 s there, against 153 s alone, and the divider benches, which started once the blocks benches had ended, took 480 s each. Bench droop at ss ended the spec check 180 s after the loop bench at ff.
- The divider's first-edge runs simulate two whole output periods after the first divided edge, which they do not read. Bench blocks, bench loop and bench divider each make six, so nine sets run in a spec check and three in the fault check.
- The PFD deck ran ahead of the pump runs in one job, and was the last of bench loop's model inputs.
- The supply table waited for the model's sweep and the ring-gain check, and its PFD deck at the drooped supply started after its ring decks, so the droop job was the tail of bench blocks. In the fault check, bench blocks at ff runs alone for its last several minutes.

## Changes on commit 02a3d6a

- The divider deck measures in its control section and reads only the first edge when the run holds no whole period, so the first-edge runs stop just after that edge. The steps up to it are the same. Bench divider at tt printed the same first-edge spread (18.3098 to 19.9765 cycles) and power, and a duty cycle of 50.019% against 50.0189%, because the deck's echo prints one digit less than .meas did. It took 94 s of wall time against 286 s, and 271 s of CPU against 414 s, with its cases now three at a time.
- The PFD deck runs beside the pump runs in bench pump and in the model inputs, and first among the supply table's decks.
- The supply table and the droop cases start once the model has calibrated channel 10, beside the sweep, on the band of that calibration (the sweep's band for channel 10 in every CI run so far). The droop cases read a parameter file of their own, which replaces the sweep's once the sweep is done. Bench blocks at tt printed every figure as before, to the printed digit.
- A new bench, `bands`, runs the ring's window ends alone, and the two rows with every wire load doubled take their figures from it. At ss with doubled wire loads it printed bench ring's figures of the CI run of commit 0e46ca7 in 107 s of CPU.
- The short groups run at niceness 15, above bench blocks at 19, so they end while the loop benches' lock runs still run.
- The first free-running run has two more beside it, each 1% of the frequency lower, and the next run is set by the parabola through the three nearest the target. At tt the runs landed 5.3 ppm off in two rounds, where the CI run of commit 0e46ca7 needed three; at ff the model's run stalled at 4 ps and ran again at 3.7 ps, and the third round landed 2.4 ppm off at 4 ps, which the lock run then starts from. The lock run's figures move within the preset's tolerance, as between any two runs.
- `make check` runs the tests beside sign-off.

A shorter lock run was not made. The lock runs of the CI run of commit 0e46ca7, read as if they had ended at 200 ns (the steps up to there are the same), give 87.8, 77.0 and 88.2 ppm at tt, ss and ff against the limit of 100 ppm, and at 225 ns 51.5, 51.8 and 40.0 ppm, where they give 23.2, 34.2 and 4.8 ppm at 250 ns. This replaces the estimate above.

## The CI run of commit 02a3d6a

`.ci/run` on a clean clone of commit 02a3d6a, with an empty HOME and nothing beside it, exited 2 after 3512 s with SIGNOFF FAIL. The flow stopped under the parallel make that now ran the tests beside sign-off, so the three flow rows gave no value and `flow_route_iterations` could catch nothing (design note on the flow under a parallel make). Every other item passed: 36 of 39 in the spec check, which took 2475 s, and three of four faults in the fault check, which took 1018 s. The tests took 220 s beside sign-off, and the set-up before them about 20 s.

- The loop benches had their model inputs after 257 to 260 s, against 315 to 326 s in the run of commit 108e65f, and the lock runs started after 462 s at tt, 539 s at ss and 679 s at ff, against 566, 613 and 683 s. The preset runs landed in two rounds at tt and three at ss and ff.
- At ff the free-running runs all ran through at 4 ps, but the lock run stalled at 4 ps on its first reference edge, 13.9 ns in, where its history leaves theirs, and ran again at 3.7 ps. Its 69476 steps took about 24.7 ms each, against 20.8 ms in the run of commit 108e65f and 23.3 ms in that of commit 0e46ca7, and it ended the spec check at 2475 s.
- The short groups, above bench blocks in priority, ended by 2147 s, and the blocks benches by about 2150 s, so nothing but the ff lock run was left at the end. In the fault check, bench blocks at tt and ss for `filter_c2_ratio` ended after about 530 to 590 s, and bench blocks at ff ran alone after them.

The CPU cut and the shorter chains did not shorten CI. The ff lock run sets the spec check, and its speed moves by a fifth from one run to the next, with the load and with the machine, as much as the changes took off elsewhere. What remains to take is in the lock run itself: its start, which the PFD deck among the model inputs and two or three rounds of free-running runs set, and its step limit at ff, where 4 ps stalled in the CI runs of commits 95afe88, 108e65f, 0e46ca7 and 02a3d6a.

## The CI run of commit 35866a8

`.ci/run` on a clean clone of commit 35866a8, with the flow's fix and nothing beside it, took 3264 s and ended SIGNOFF PASS, 39 of 39 spec items in 2259 s and four of four faults in 986 s. The loop benches' lock and phase errors, model agreement, preset runs, stalls and steps, the figures compared, were those of the run of commit 02a3d6a, so the preset runs and the lock runs repeat from run to run. The lock runs started after 438 s at tt, 507 s at ss and 631 s at ff, and at ff a run stalled at 4 ps again, so the ff lock run ran at 3.7 ps and ended the spec check. The flow ran through beside the tests with the same setup and hold slack, route violations and cells as before.

CI is 264 s over its aim, against 372 s in the run of commit 108e65f, which took its lock runs at 20.8 ms a step where this one took about 23 ms. The spec check stays bound by the ff lock run, and the fault check by bench blocks at three corners, two at a time.

## Changes on commits 54acaa6 and 5268859

- The C2 slip no longer reruns bench blocks. A new bench, `margin`, builds bench loop's model inputs and calibration alone and gives the model's linear loop at the lock point of the 5.0 GHz channel, sampling delay included, as the own rows `phase_margin_lock` (50° or more, the specification's phase margin) and `loop_bw_lock` (7 to 14 MHz). The fault now names `phase_margin_lock`. Bench margin at ss with the C2 slip on commit 030651f gave band 3, pump code 12, a ring gain of 5.342 GHz/V, a bandwidth of 7.98 MHz and a phase margin of 48.73°. In the spec check it adds three short runs at the short groups' priority.
- The ring's six dummy loads and the buffer's balance dummies are fixed capacitors in place of MOS devices with every terminal on one rail, whose internal drain nodes stopped an ff loop run on a singular matrix. At 4 ps, stalls of the ff lock deck fell from 10 to 3 of 12 presets (design note on the loop run stalled at ff).
- On commit 75dee86 a stall at the first step limit starts the other three limits at once, and the first of them in the order that runs through is kept. In bench loop at ff on commit 54acaa6 the lock run stopped at 4 ps at 45.8 ns and then at 3.7 ps at 21.8 ns, one after the other; with the retries at once, the second stall costs no wait.

## The CI run of commit 46f2c6a

`.ci/run` on a clean clone of commit 46f2c6a, with an empty HOME and nothing beside it, on 2026-12-25 took 3008 s (50 minutes 8 s) and ended SIGNOFF PASS, 41 of 41 spec items in 2454 s and four of four faults in 528 s. The tests (664) ran beside the spec check in 219 s. The run took 21277 s of user and 196 s of system CPU, 7.13 cores on average, so the machine was full for most of it. The times below are from the run folders' file times, in seconds from the start.

- The ff loop bench started its lock run at 491 s, against 631 s in the run of commit 35866a8. The lock run stopped at 4 ps at 45.8418 ns at 763 s, the runs at 3.7, 3.9 and 3.8 ps started then, 3.7 ps stopped at 908 s, and the 3.9 ps run ran through and ended the bench at 2147 s (band 17, pump code 18, 0.219 ppm). The 3.8 ps run, kept only had 3.9 ps stalled, ran at the bench's priority for those 1384 s, a core that no figure used. The tt and ss loop benches ended at 1785 and 1707 s without a stall.
- Sign-off gave the three blocks benches and the three loop benches six of the eight slots from the start, so the short groups ran one or two at a time in the slots that the logic bench (184 s) and the flow (1263 s) left: ring at tt from 531 to 1081 s, and margin from 1603 to 2074 s at tt and until 2159 s at ss and ff. Bench blocks, at the lowest priority, ended at 2304 to 2403 s, and bench droop at ff at 2423 s, so the spec check ended 307 s after the ff lock run.
- Bench margin repeated bench loop's model inputs and calibration at each corner: at tt, ss and ff the two benches' parameter files were the same but for the line that names the bench, and all 49 figures that both printed were equal. That is the work that bench loop's calibration took, 806 to 913 s of CPU a corner alone (section on the CI run of commit 11dc039).
- In the fault check, sign-off ran the C2 slip's margin benches two at a time, tt and ss from 2482 to 2712 s, then ff alone until the end. The C2 slip gave a phase margin at the lock point of 50.30° at tt, 48.81° at ss and 49.65° at ff, the pull-up slip a duty departure of 14.1 to 15.9%, the logic slip 2 failures and the router slip 19 violations.

CI was 8 s over its aim. Two changes follow, and neither moves a figure:

- A calibration is kept in `build/calibration` under the digest of all that it reads: the corner, its header, the cells' netlist without its comment lines, and every file of the circuits, benches, scripts, model and logic. Bench margin, whose cells are now bench loop's, takes the calibration that bench loop made from the same files, and writes where it came from in its folder's `calibration.txt`. A planted fault changes a source file and so the digest, so the C2 slip's margin benches calibrate on their own. The run of commit 46f2c6a above shows that the two benches' calibrations are the same.
- Of the retries that a stall starts, only the first still in the order runs at the bench's priority. The ones after it run at niceness 19, on the cores that the other benches leave, and each is raised to the bench's priority once every run before it has stalled. Where raising a priority is refused, the run stays low and says so, and runs on.

## The CI run of commit 089d194

`.ci/run` on a clean clone of commit 089d194, with an empty HOME and nothing beside it, on 2026-12-25 took 2895 s (48 minutes 15 s) and ended SIGNOFF PASS, 41 of 41 spec items in 2333 s and four of four faults in 542 s: 105 s under the aim. It took 19799 s of user and 182 s of system CPU, 1478 s less than the run of commit 46f2c6a. Every value that sign-off judged was the same as in that run, and so were all the figures that bench margin printed at each corner.

- Bench margin took bench loop's calibration at tt, ss and ff, each in about a second, at 1520 s, once the short groups before it had run.
- The ff lock run started at 515 s, stopped at 4 ps at 45.8418 ns at 816 s, and the 3.7 ps run stopped at 961 s. The 3.9 ps run was raised to the bench's priority then, while the 3.8 ps run stayed at niceness 19, where it took about 15% of a core. The 3.9 ps run ended the spec check at 2352 s, after the short groups (by 2214 s) and bench blocks (by 2122 s). The tt and ss loop benches ended at 1835 and 1795 s.
- In the fault check the C2 slip's margin benches calibrated on their own, since the slip changes the filter's file: tt and ss from 2354 to 2585 s and ff to 2699 s, with the figures of the run before. The flow for `flow_route_iterations` ran from 2354 to 2894 s at niceness 10 beside them and ended the check; alone on an idle machine it took 233 s.

The spec check is again bound by the ff lock run, 1837 s from its first start, of which about 300 s went to the stall at 4 ps, and the fault check by the flow. The lock run's speed moves by a fifth from one run to the next, so a run of the same work can still come out a few minutes either side of this one.

`signoff run signoff/pll.toml --release` on commit 1e8c5c3, which differs from commit 089d194 only in documents, in a clean checkout with nothing beside it, took 2831 s and ended SIGNOFF PASS (spec check 2272 s, fault check 559 s), with the same judged values and the same stalls at ff. Its loop benches ended at 1766 s at tt, 1714 s at ss and 2272 s at ff.

## On the equalizers behind PMOS limiters

`.ci/run` on a clean clone of commit 3c46107 took 3447 s (spec check 2908 s, fault check 525 s, 25266 s of CPU), over the 3264 s of the last run recorded before it. Bench ring took 788 to 863 s of CPU a corner against about 215 s: every ring deck runs 40 expected periods of run-in and three of settling a point, and the bench sweeps the bands of all eleven channels over 19 points and reads the gain either side of each lock point. The ff lock run again stopped at 4 ps after 45.8 ns and ran through on a retry. Not cut yet; it stands in `signoff/pending` as `ci-time`.

## The staircase deck cut

Bench ring's CPU time had grown with the staircase deck, whose every band ran 40 expected periods of run-in and each point eight periods (half a period of ramp, two and a half to settle, four measured cycles, one spare). Runs of band 8 at tt and band 0 at ff over the model's grid (19 points), each alone on the working tree of this change, compared the deck's run lengths against a run at 100 steps a period:

| Deck | CPU, tt band 8 (s) | Scatter against 100 steps a period | Worst gain error in the window |
|---|---|---|---|
| 40 periods of run-in, 3 of settling (as it was) | 25.7 | 0.039% | 0.99% |
| 20 of run-in, 3 of settling | 22.4 | 0.034% | 1.27% |
| 40 of run-in, 2 measured cycles | 19.8 | 0.039% | 2.46% |
| 35 steps a period | 18.7 | 0.091% | 2.08% |
| 20 of run-in, 2 of settling, 4 measured cycles | 20.0 | 0.033% | 1.74% |
| 20 of run-in, 2 of settling, 2 measured cycles | 16.0 | 0.032% | 1.90% |

At ff band 0 the kept deck (20 of run-in, 2 of settling, 4 measured cycles) read within 0.07% of the old one, lowest at the bottom of the window where the run-in's speed-up has not quite ended, for 20.9 against 26.6 s. Fewer steps a period doubled the scatter, and two measured cycles doubled the gain error, so both stay. A sweep of two points, such as the window ends, now runs about 32 expected periods against 53.

`.ci/run` on a clean clone of commit 8a2295a, with an empty HOME, took 2839 s (spec check 2315 s, fault check 507 s, 20683 s of CPU) and ended SIGNOFF OPEN. Bench ring took 549 to 593 s of CPU a corner against 788 to 863 s in the run of commit 3c46107. The spec check ended with bench loop at ff, whose lock run stopped at 4 ps after 81.8 ns on clk_out, with no warning before it, and ran through at 3.7 ps.
