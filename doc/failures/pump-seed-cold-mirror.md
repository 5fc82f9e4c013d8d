# Pump seed found no start for its UP sweeps at tt, 0.68 V and -40 °C

At tt with the supply at 0.68 V and the junction at -40 °C, mismatch seed 15 of benches/charge_pump_tb.sp found no operating point at the start of either UP sweep (vctrl = vhold = 0.35 V). Dynamic gmin stepping failed with "singular matrix: check nodes n.xpump.nnfmirror#t and vsupply#branch", true gmin and source stepping failed after it, and the sweep stopped with "Timestep too small; vhold = 0.35: trouble with node iref". The sweeps with both switches on ran through.

## Cause

The operating point exists, and the mirror that the warning names conducts there. In a copy of the seed's run folder, a plain `op` of the same circuit in the UP sweep's state converged after one dynamic gmin stepping, with the dump node at 0.3556 V, nfload at 0.171 V and 2.76 µA in Nnfmirror. A `dc` sweep from the same point failed, also when it followed that `op`, because ngspice starts a sweep's first point from scratch.

The start is a knife edge of the stepping, not a device without conductance. The same sweep ran through when it started at 0.36 V, without `noopiter`, or with a nodeset on any one of ten pump nodes (dump, nfload, fload, ftail, pftail, ndn, pup, iref, vbp, vrep), each at its solved value or, for the dump node, about 50 mV away from it. The node named in the warning is the thermal node inside Nnfmirror. With self-heating off (SHMOD = 0 in the kit's cards) the model does not use it, and in the ring noise deck such nodes sat at arbitrary voltages, so the warning names the pivot where the stepping broke down. Re-biasing the follower's mirror would have moved the pump's figures, so the cure is in the deck and its script.

## Attempts

| Change | Seed 15 | Other runs at this point |
| --- | --- | --- |
| nodeset on the dump node at vhold | runs through | seed 16 stops in both its sweeps with both switches on, with the same error |
| source stepping in place of gmin stepping | stops in the first UP sweep | not run |
| plain Newton ahead of gmin stepping | runs through | not run as the only start, since some seeds at ff with slow passives needed `noopiter` |

The nodeset moved the other seeds' worst mismatch by up to 0.0004 percentage points, which is the solver's tolerance, so a start that changes every run could also move the printed figures in their last digit. An option set in the control block is dropped at each `reset` of the deck, so the start must come from the netlist.

## Fix

- The deck includes `start.spice`, which scripts/bench_pump.py writes before each run. The first start is `.option noopiter`, as before. When a run stops with an ngspice error, the script runs it again with the second start, which lets plain Newton go ahead of gmin stepping. A run that stops with both starts still stops the bench.
- A run that goes through with the first start runs the deck exactly as before, so its figures cannot move.
- Bench pump prints how many of the nominal pump and its 16 seeds took the second start (`pump_second_starts` and `pump_second_starts_other_temp`).

## Results

The nominal pump and the 16 seeds were run at tt, 0.68 V and -40 °C through `bench_pump.pump_sweep`, once with the deck as it was and once with the fix. With the fix every run went through, and seed 15 alone took the second start. The other runs wrote sweep tables identical byte for byte to those of the old deck.

| Run at tt, 0.68 V, -40 °C | Start | Worst up-down mismatch in the window |
| --- | --- | --- |
| nominal pump | first | 0.034% (compliance 0.455%) |
| seed 15 | second | 5.39% |
| worst of the 16 seeds (seed 7) | first | 8.09% |

Bench pump (`measure.group("pump", ...)`, the pump at the other end of the temperature range) then ran at tt, ss and ff with the fix, with no second start at any of them. Its rows came out as in the .ci/run of commit 06b6c60, whose figures stand in the Results table.

| Corner | static_phase_error_other_temp (ps) | pump_compliance_other_temp (%) | .ci/run of commit 06b6c60 |
| --- | --- | --- | --- |
| tt | 4.062 | 0.4491 | 4.062, 0.4491 |
| ss | 4.351 | 0.5383 | 4.351, 0.5383 |
| ff | 2.896 | 2.417 | 2.896, 2.417 |

`bench_pump.measure_corner`, the pump part of bench blocks, also ran through at tt, 0.68 V and -40 °C with the fix, with one second start (seed 15): a static phase error of 3.868 ps (seed 1) and a worst seed mismatch of 8.09%. At ff, as part of a jitter run, it gave a static phase error of 4.040 ps with no second start, as in the .ci/run of commit 06b6c60 (4.04 ps). The circuit did not change, so bench blocks' pump figures at tt were not run again.
