# Pump deck stopped at the cold drooped supply

In `make crossings` on commit 8a2295a, bench blocks at ss, 0.665 V and -40 °C stopped in its supply table: the pump deck at 0.9 of the supply (0.5985 V) ran its UP sweeps through, but the sweep with both switches on, from vhold = 0.35 V down to 0 V, stopped at 0.14 V with "Timestep too small; trouble with node iref" after dynamic gmin, true gmin and source stepping had all failed on that point. The ring decks of the same supply table, which had stopped at that point in earlier crossings, ran through.

## Cause

Near 0.14 V at that corner the down side leaves its compliance, the dump follower is out of range, and the next sweep point's operating point is not reached within the default 50 Newton iterations (itl2) from the last one. The stepping that follows starts again from zero and fails, as the deck's comments say it does for such states.

## Attempts

The same deck, in a copy of that run's folder, was run with ngspice alone:

| Change | Cold drooped point | Mismatch seed 10 at ss, 0.735 V, -40 °C |
|---|---|---|
| none | stops at 0.14 V | runs through |
| itl2 = 400 | runs through, UP currents the same to every printed digit | stops at the first point of the first UP sweep |
| itl2 = 100 or 200 | runs through | prints no UP sweep and no error |
| both-on sweep in 5 mV steps | runs through | not run |
| rshunt 10 GOhm in place of 1 TOhm | runs through | not run |

itl2 = 400 went into the deck for part of that `make crossings` run, and the seed's pump runs of bench blocks at ss, 0.735 V and -40 °C and of bench pump's other temperature at ss, 0.735 V and 125 °C stopped on it, so it was taken out again, and that `make crossings` run was stopped and made again from the start with the deck as it was. A 10 GOhm shunt would add tens of pA to the leakage that the deck reads, so it was not made.

## Fix

- The sweep with both switches on below vhold runs in 5 mV steps, against 10 mV for the UP sweeps (commit d6d8ea7). scripts/bench_pump.py keeps the rows of that finer sweep that lie on the UP sweep's points (`on_grid`), so the sweeps still join on one grid, and it fails the bench if any UP point has no row.
- In scratch runs on the working tree of that change, whose logs were not kept, the pump bench ran the nominal pump and seeds 1 to 16 through at ten pump conditions, and the old and new both-on sweeps at ss, 0.665 V and 125 °C agreed to 1.2e-10 A in 4e-5 A.
- In `make crossings` on commit d6d8ea7, bench pump and bench blocks' supply table ran through at ss, 0.665 V and -40 °C: `static_phase_error_other_temp` 3.09 ps and `pump_compliance_other_temp` 1.95% there, and the droop job printed its figures (the supply table's ring fall 21.9%). Bench blocks at that point stopped later in its ring gain check, on the ring deck (design note on the ring deck's expected periods).
