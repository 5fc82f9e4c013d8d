# Voltage-scaling ramp runs out of tuning range at ff on band 18

At ff the two cold calibrations of channel 10 choose band 17 or band 18, depending on the end of the divider's first-edge spread. Locked on band 18 at 0.735 V, the ramp down to 0.665 V at 70 mV in 4 µs drives vctrl from 0.415 V to 0.85 V, past the pump's compliance (0.62 V at 0.9 vdd) and past the supply itself. The loop slips cycles and counts 4 freezes and losses of lock, so ramp_freezes reads 4 at ff. On band 17 the same ramp holds lock with vctrl between 0.31 and 0.57 V and a largest lag of 142 ps (scripts/model_run.py droop on commit 39d8746, on the parameter file of bench blocks at ff).

## Cause

At ff the ring's frequency falls 16.5% at a fixed vctrl when the supply falls 10% (supply table of bench blocks at ff). Between 0.735 and 0.665 V the loop must make that up through vctrl, less the half of the supply step that the filter carries. Band 18 locks near the middle of the window, so the rise it needs does not fit below the pump's compliance. The r/Ka lag of 37 to 42 ps is taken at the lock point. On band 17 vctrl moves 0.26 V away from it during the ramp, where the ring's gain and supply slope differ, and the lag reaches 142 ps.

## Fix

Not made. The ring tracks the tile's logic by design (droop_tracking_ratio at most 1.5), so a ramp over 10% of the supply asks for more than one band's range below compliance at ff. The options are a recalibration at the lower supply, which the logic starts only after a loss of lock, or a band choice that leaves headroom in vctrl for the voltage-scaling range. Both are changes to the logic or to the plan's ramp rather than to the model. The case stays in as a listed miss (signoff/pending).
