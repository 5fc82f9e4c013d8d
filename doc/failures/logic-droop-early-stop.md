# Freeze a quarter period over its budget at ss

The model's 10% droop at ss stopped the pump 3.25 reference periods after the onset when the onset came three quarters of a period after a reference edge, against the three periods of droop_freeze_cycles (the model's droop runs on the parameter files of bench blocks at tt and ss, commit 0624809 of the model's droop work).

## Cause

The detector's t_late at ss is 516 ps at the corner's supply and 622 ps 10% below it, because the chain is sized for its margin at ff and spreads by three from ff to ss. Late was first set on the third edge after the onset, and the logic read it and stopped the pump on the fourth.

## Fix

Late settles within t_late of the rising edge, far inside the first half period, so a flop on the falling edge stops the pump half a period before the freeze edge. The sequence itself still starts on the rising edge, which sees the same late. The droop bench checks cp_en low on that falling edge, and with droop_en clear the flop never sets.

`scripts/model_run.py droop` on commit 5747f8a, on the same parameter files, gives a worst freeze latency of 2.75 periods at ss, 2.25 at tt and 2.0 at ff.
