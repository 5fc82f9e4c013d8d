# Droop in the band search closes on the faster band

The model's case of a 10% droop 30 or 90 reference cycles after a write of channel 10 (from lock on channel 0) closes on band 8 at tt, where an undisturbed calibration and the band table choose band 9. At ss the droop 90 cycles in closes on band 2 for band 3, and at ff both close on the undisturbed band 17. The loop locks on the faster band at a vctrl below the middle tap, with no freeze, no loss of lock and no model assertion, so only the band check of row droop_cases fails (bench blocks at tt on commit 1785098, and scripts/model_run.py droop on commit 39d8746 on the parameter files of bench blocks at tt, ss and ff).

## Cause

At tt band 9 counts 1.9 below 8N at the middle tap and band 8 counts 7.3 above it, so the search keeps band 9. The droop lasts 125 ns, about 31 reference cycles, which covers one or two search windows of 16 cycles. The ring in those windows runs 15 to 20% slow (the ring's supply ratio at 0.9 vdd with vctrl at the tap, which also falls with the supply), so the band counted there reads far below target and the search steps to the faster code. The droop detector cannot see it, because it is armed only while locked is set, and during the search the divider is held in reset, so UP never rises.

## Fix

Not made. The fix belongs to the sequencer, not to the model. One way is to count the chosen band once more after the neighbour step and restart the search when that count differs from the kept one by more than the count slack; a droop then costs one more search instead of a band. The case stays in row droop_cases as a listed miss (signoff/pending).
