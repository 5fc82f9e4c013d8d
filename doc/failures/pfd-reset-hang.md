# PFD reset held off at ff and cold with slow passives

`make crossings` on commit 0148984 stopped benches blocks and pump at ff, 0.735 V and -40 C with slow passives (rscale 1.2, cscale 1.1) with "no up pulse in cycle 1". In pfd.dat of that run, up and dn are both high from the first reference cycle and reset never rises, so the PFD is locked up. benches/pfd_tb.sp through scripts/bench_pump.py (`pfd_run`) stopped the same way on the cell of that time at ff, 0.665 V and -40 C with the same passives.

## Cause

The overlap was timed by the lag node, which Rdly (3.65k times rscale) charges through a switch while a keeper (Nnkeep, rvt, 3 fins at 44 nm, gate on lagb) pulls it down (attempt 3 of the note on the reset width). The keeper is strongest at ff and cold, and Rdly gives least at rscale 1.2. The lag node then settles where the two currents meet, below the sense threshold, so lagb stays high and the flops are never cleared.

The reduced deck benches/pfd_trip_tb.sp places the lag stage alone, holds its switch on and forces the lag node from 25 mV to vdd. It reads Rdly's current against every current that pulls the lag node down, with the sense inverter driving the keeper as in the cell. The hold margin is the smallest ratio of the two between 50 mV and the point where lagb crosses half the supply. Below 1 the stage holds. The old stage gave 0.88 at ff, 0.735 V, -40 C and rscale 1.2, 0.93 at 0.665 V, and only 1.20 at the ff corner itself (rscale 0.8). The keeper made most of the delay. With it removed, the lag stage took 9.8 ps at ff instead of 31.6 ps, so the cell met its range only by running close to a hold.

## Margin

The margin is taken with 3 sigma of the specification's mismatch (15 mV at one fin, over the square root of the fins) on every device of the lag stage, each in the direction that holds the reset off. The keeper and the discharge device are made stronger, the switch weaker, and the sense inverter's threshold is raised (Nplag stronger, Nnlag weaker). In BSIM-CMG a positive delvtrand raises the current of either polarity (a 3-fin rvt NMOS at ff and -40 C gave 111 µA with none and 117 µA with +26 mV). With these offsets the old stage gave 0.76.

We require a hold margin of 2 with the offsets at every point of the ranges: tt, ss and ff, 0.665 and 0.735 V, -40 and 125 C and rscale 0.8 and 1.2. Capacitance does not enter a DC margin. scripts/pfd_trip.py (`make pfd-trip`) runs the deck at these 24 points, with and without the offsets, and fails below 2.

## Attempts

The attempts were compared in a reduced timing deck, a 9.6 ns cut of pfd_tb.sp that reads the overlap of the first zero-offset cycle. It reads 0.7 ps below pfd_tb at ff and 1.4 ps below at ss with doubled wire loads. The ratio is ss with 0.30 fF over ff with 0.15 fF, the two ends of the CI corners, and must stay under 1.5 with room at both ends.

| Lag stage | Hold margin with offsets | ff, 0.15 fF (ps) | ss, 0.30 fF (ps) | Ratio |
|---|---|---|---|---|
| Attempt 3 of the reset width note | 0.76 | 44.2 | 55.4 | 1.25 |
| No keeper | none to hold | 21.8 | 38.5 | 1.77 |
| Keeper of 1 fin at 44 nm | 2.18 | 24.7 | 42.2 | 1.71 |
| Attempt 3 with 3k times rscale below the keeper | 1.78 | 28.7 | 47.8 | 1.66 |
| Keeper of 2 fins sram at 44 nm | 1.42 | 27.1 | 44.2 | 1.63 |
| Keeper of 8 fins sram at 300 nm, no DC path | none to hold | 40.5 | 57.6 | 1.42 |
| The same device as a capacitor on lagb alone | none to hold | 32.9 | 49.6 | 1.51 |
| 8 fins sram at 300 nm, 2k below it | 2.38 | 48.4 | 61.8 | 1.28 |
| Kept (below) | 2.44 | 44.2 | 56.1 | 1.27 |

A weaker keeper of the old kind gives up the stretch at ff, and the ratio returns towards the 1.8 of the gates. A long keeper works differently. While it is on, its gate-channel capacitance joins lagb to lag, and that part of the delay spreads less over the corners than the same capacitance on lagb alone (1.42 against 1.51 in the table). A resistor below it bounds its current to a share of Rdly's that follows rscale, so the keeper can still stretch the delay at the fast corners but cannot hold it.

## Fix

The lag stage is now its own subcircuit, pfd_lag, in circuits/pfd.sp, so that the trip deck can force its lag node.

| Device | Before | Now |
|---|---|---|
| Rdly | 3.65k times rscale | 2.3k times rscale |
| Keeper | Nnkeep, rvt, 3 fins, 44 nm, source on vss | Nnkeep, sram, 12 fins, 300 nm, source on Rkeep |
| Rkeep | none | 1.5k times rscale to vss |
| Sense inverter | slvt, 3 fins each | slvt, 6 fins each |
| Ncap | rvt, 3 fins, source, drain and body on vss | removed |
| Switch, discharge | 9 and 3 fins slvt | unchanged |

Ncap's internal nodes drew singular matrix warnings during gmin stepping in the PFD bench, and in one trial sizing the operating point at ff and -40 C failed after a warning on Ncap's thermal node. The keeper now loads the lag node, so Ncap was removed. No PFD bench run of the kept cell printed that warning.

## Figures

`build/venv/bin/python scripts/pfd_trip.py --folder build/run/pfd2/trip_range` gave a least hold margin of 2.44 with offsets, at ff, 0.735 V, -40 C and rscale 1.2, and 2.74 there without. Every other point is higher. The lowest rows by process are these.

| Process | vdd (V) | Temperature (C) | rscale | Hold margin | With offsets |
|---|---|---|---|---|---|
| ff | 0.735 | -40 | 1.2 | 2.74 | 2.44 |
| ff | 0.665 | -40 | 1.2 | 3.19 | 2.79 |
| tt | 0.735 | -40 | 1.2 | 3.07 | 2.74 |
| ss | 0.735 | -40 | 1.2 | 3.43 | 3.05 |
| ff | 0.735 | -40 | 0.8 | 3.14 | 2.80 |

The CI corners were run through `bench_pump.measure_corner(folder, header, netlist, seeds=False)`, with header and netlist from `spicerun.environment(corner, {"cwire": value})`.

| Corner | cwire (fF) | pfd_reset_ps | pfd_up_delay_ps | pfd_dn_delay_ps | pfd_charge_gain | pfd_charge_offset_ps | pfd_dead_zone_ps |
|---|---|---|---|---|---|---|---|
| tt | 0.15 | 46.2 | 35.1 | 34.3 | 1.044 | 1.97 | 0.27 |
| ss | 0.15 | 51.1 | 47.6 | 45.9 | 1.072 | 1.61 | 0.47 |
| ff | 0.15 | 44.9 | 27.1 | 26.7 | 1.031 | 1.37 | 0.17 |
| tt | 0.30 | 51.0 | 41.7 | 40.9 | 1.047 | 2.73 | 0.28 |
| ss | 0.30 | 57.5 | 57.3 | 55.7 | 1.085 | 2.22 | 0.56 |
| ff | 0.30 | 48.5 | 31.7 | 31.3 | 1.031 | 2.18 | 0.15 |

Against the old cell in the same runs, the charge gain and offset are lower or equal at every corner with 0.15 fF and at ss with 0.30 fF. With 0.30 fF the offset rose from 2.09 to 2.18 ps at ff and from 2.71 to 2.73 ps at tt, and the gain by 0.001 at both.

The other points of the ranges were run through `bench_pump.pfd_run` with cwire at 0.15 fF. The old figures at ff, 0.665 V, -40 C and at ss, 0.735 V, -40 C are from the note on the reset width, and the others were run again on the old cell.

| Process | vdd (V) | Temperature (C) | rscale, cscale | pfd_reset_ps, old | pfd_reset_ps | pfd_dead_zone_ps |
|---|---|---|---|---|---|---|
| ff | 0.735 | -40 | 1.2, 1.1 | held off | 54.4 | 0.16 |
| ff | 0.665 | -40 | 1.2, 1.1 | held off | 50.1 | 0.23 |
| ff | 0.735 | 125 | 0.8, 0.9 | 39.1 | 47.1 | 0.20 |
| ff | 0.665 | 125 | 0.8, 0.9 | 38.5 | 45.2 | 0.30 |
| ff | 0.665 | -40 | 0.8, 0.9 | 42.6 | 42.4 | 0.26 |
| ss | 0.665 | -40 | 1.2, 1.1 | 49.5 | 46.3 | 0.37 |
| ss | 0.735 | 125 | 1.2, 1.1 | 47.9 | 51.8 | 0.32 |
| ss | 0.735 | -40 | 1.2, 1.1 | 50.5 | 47.2 | 0.24 |
| ss | 0.665 | 125 | 0.8, 0.9 | 41.4 | 46.8 | 0.58 |

Fast silicon at 125 C now gives 45.2 to 47.1 ps, so the 40 ps floor holds there as well.

`build/venv/bin/python scripts/measure.py pump --corner X --folder build/run/pfd2/pump_X` ran whole at tt, ss and ff, with every seed at the other end of the temperature range (spe_other_temp_ps 4.06, 4.35 and 2.90 ps). `build/venv/bin/python scripts/spicerun.py benches/pump_charge_tb.sp --corner tt --folder build/run/pfd2/pump_charge_tt` gave g = 1.018, q0 = -1.55 ps and a largest residual of 0.60 ps, fitted as in the note on the reset width. The old cell in the same deck gave 1.019, -1.60 ps and 0.62 ps. The deck was not run at ss or ff.

## Open

The margin is a DC figure of the lag stage alone. Resistor mismatch is outside the specification's mismatch and has not been run. At the worst point Rdly alone would have to rise 2.4 times to reach a hold. The trip script is a design run and is not part of signoff.
