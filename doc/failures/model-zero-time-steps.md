# Model crawled once vctrl reached the pump's compliance edge

After the trim constant moved from 175 to 186, the logic bench stopped advancing. It had simulated 55.5 µs after more than 14 minutes of CPU. The whole bench, compiled from the sources before that change with the constant at 175, ran through in 17 s. Its last case was the frequency jump with relock disabled. There the band table is scaled by 1.3, the loop pulls vctrl down, and vctrl passed 0.03 V, below the pump's compliance edge.

## Cause

The filter steps to the present on every change of the pump current, and the pump current follows vctrl through the pump's table. Each step solved the filter again even when no time had passed. That can move vctrl by a rounding error, which changes the pump current and calls the step again at the same time. Where the pump's table is steep, at the compliance edge, such rounds can repeat many times at one event. The rounds were not counted. The cause is inferred from the fix below, which removes only them and brought the bench back to its earlier speed. With 175 the loop did not reach that part of the table in this case.

## Fix

A filter step of no elapsed time now returns at once. The logic bench then ran in 11.5 s of CPU with failures = 0. The model's channel sweeps at tt, ss and ff gave the same figures to the last printed digit as before the fix, and took 59 to 64 s of CPU, as they had before it (64 s at ff in the bench blocks run of that day).
