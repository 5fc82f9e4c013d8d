# Freeze latency over three cycles at ss

The model's 10% droop at ss freezes the loop 3.25 reference periods after its onset when the onset comes 3/4 of a period after a reference edge, against the three of droop_freeze_cycles. The other onsets give 3.0, 2.75 and 2.5 periods, and tt gives 2.75 at worst (scripts/model_run.py droop on commit 39d8746, on the parameter files of bench blocks at tt and ss).

## Cause

The detector's t_late at ss is 516 ps at 0.665 V and 622 ps at 0.9 vdd (the aligned-edge deck of the supply table), where the plan gives 150 to 300 ps over corners and at the drooped supply. At tt it is 327 and 398 ps. With the onset 1 ns before an edge the supply has fallen by a fifth of the droop at that edge, so the lag there is small. At the next edge, 5 ns after the onset, the lag plus the PFD's DN delay and reset at 0.9 vdd (54 and 50 ps) still falls short of a t_late near 600 ps, since the logic did not freeze on the edge after it. Late is first set on the third edge, and the logic freezes on the fourth, 13 ns after the onset. A t_late near 300 ps would have set late one edge earlier, as the review's finding on the freeze budget assumed.

## Fix

The chain of droop_det sets t_late near 210 ps at ff for its margin over the lag in lock (row droop_detect_margin), and it slows by 2.5 times from ff to ss, as the tile's logic does, so the detector was left as it is. The logic now stops the pump on the falling edge ahead of the freeze edge (design note on the early stop), and the same runs on commit 5747f8a give 2.75 periods at ss, 2.25 at tt and 2.0 at ff.
