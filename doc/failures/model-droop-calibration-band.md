# Droop in the band search closes on the faster band

The model's case of a 10% droop 30 or 90 reference cycles after a write of channel 10 (from lock on channel 0) closes on band 8 at tt, where an undisturbed calibration and the band table choose band 9. At ss the droop 90 cycles in closes on band 2 for band 3, and at ff both close on the undisturbed band 17. The loop locks on the faster band at a vctrl below the middle tap, with no freeze, no loss of lock and no model assertion, so only the band check of row droop_cases fails (bench blocks at tt on commit 1785098, and scripts/model_run.py droop on commit 39d8746 on the parameter files of bench blocks at tt, ss and ff).

## Cause

At tt band 9 counts 1.9 below 8N at the middle tap and band 8 counts 7.3 above it, so the search keeps band 9. The droop lasts 125 ns, about 31 reference cycles, which covers one or two search windows of 16 cycles. The ring in those windows runs 15 to 20% slow (the ring's supply ratio at 0.9 vdd with vctrl at the tap, which also falls with the supply), so the band counted there reads far below target and the search steps to the faster code. The droop detector cannot see it, because it is armed only while locked is set, and during the search the divider is held in reset, so UP never rises.

## Fix

Two attempts were run with `scripts/model_run.py droop` on the parameter files of bench blocks at tt, ss and ff from the CI run of commit 0d8bad0.

- Attempt 1 counted the chosen band once more after the neighbour step and searched again when that count moved by more than two counts. At tt both onsets still closed on band 8. The droop had read band 8 slow at step 1, the search went on to band 7 and kept it, and the neighbour step then counted band 8 after the droop, so the chosen band 8 counted the same twice. Band 9, the right one, was never counted again.
- Attempt 2, which is built, counts the other neighbour twice. The search starts again, once, when the first of those counts reaches the target by more than two counts, which the search had found below it, or when the second moved from the first by more than two counts. At tt both onsets close on band 9 and at ss on band 3, with no failed check of the droop cases at tt, ss or ff. The second count adds 19 reference cycles to every calibration, and the model's worst settling rose from 1.56 to 1.64 µs at tt, 1.63 to 1.74 µs at ss and 1.47 to 1.55 µs at ff, against 2 µs.

A droop that covers both neighbour counts alike is still not seen. A droop lasts about 31 reference cycles, and the two counts span 38.
