# Voltage-scaling ramp runs out of tuning range at ff on band 18

At ff the two cold calibrations of channel 10 choose band 17 or band 18, depending on the end of the divider's first-edge spread. Locked on band 18 at 0.735 V, the ramp down to 0.665 V at 70 mV in 4 µs drives vctrl from 0.415 V to 0.85 V, past the pump's compliance (0.62 V at 0.9 vdd) and past the supply itself. The loop slips cycles and counts 4 freezes and losses of lock, so ramp_freezes reads 4 at ff. On band 17 the same ramp holds lock with vctrl between 0.31 and 0.57 V and a largest lag of 142 ps (scripts/model_run.py droop on commit 39d8746, on the parameter file of bench blocks at ff).

## Cause

At ff the ring's frequency falls 16.5% at a fixed vctrl when the supply falls 10% (supply table of bench blocks at ff). Between 0.735 and 0.665 V the loop must make that up through vctrl, less the half of the supply step that the filter carries. Band 18 locks near the middle of the window, so the rise it needs does not fit below the pump's compliance. The r/Ka lag of 37 to 42 ps is taken at the lock point. On band 17 vctrl moves 0.26 V away from it during the ramp, where the ring's gain and supply slope differ, and the lag reaches 142 ps.

## Fix

The band search now keeps the faster of the two bands around the target unless the slower one counts nearer by more than two counts (BAND_TIE in `ctrl_calibration`). The two bands of channel 10 at ff differ by less than that, so both cold calibrations choose band 17, which locks lower in vctrl and leaves room for the supply to fall below the pump's upper compliance, which falls with it. On the parameter files of bench blocks at tt, ss and ff from the CI run of commit 0d8bad0, `scripts/model_run.py droop` with this rule gave no freeze and no loss of lock in the ramp at any corner, with band 17 at ff in both runs and a largest lag of 142 ps there, and no failed check of the droop cases. The bands of tt and ss did not change. The logic bench and the model's droop check now expect the faster band wherever the slower one is not nearer by more than BAND_TIE and the count slack.

The lag of 142 ps at ff is over the 40 ps that the datasheet's fastest ramp keeps, because vctrl moves far from the lock point where r/Ka is taken. The datasheet gives the fastest ramp from r/Ka at the lock point.
