# Loop run started off frequency

The closed-loop run starts from a preset vctrl that free-running runs of the core correct. In the CI run at commit 9e36f6c the correction left the free-running output 71, 482 and 1236 ppm off 5.0 GHz at tt, ss and ff, and the lock run lasted a fixed 250 ns. A frequency error at the close excites the slow tail of the filter's zero (R C1 is 73 ns at tt and 96 ns with slow passives), which a fixed length can cut off before it has settled.

## Causes

- The correction took one step on the ring bench's local gain. The core's chord from the preset to the lock point differs from it, and at ff the step removed only 90% of a 12130 ppm error.
- The frequency came from the two end edges of the window. The simulated output edges wander by about 100 fs from cycle to cycle, at a 1 ps step too, which is worth about 13 ppm on the 10.8 ns window.
- The free-running runs had the pump disabled, while the lock run has it enabled. The pump bench of that CI run put the output current of the disabled pump at 87 nA at ss, so the two runs did not share their history up to the close.

## Fix

- A free-running run keeps the pump enabled and parks the reference beyond its end, so it repeats the lock run's history up to the lock run's first reference edge.
- Its frequency is a straight-line fit through every output edge from 4 ns before release to the first divider edge after it.
- The runs repeat until the frequency lies within 20 ppm of 5.0 GHz, at most four times. The first step uses the predicted gain and each later one the secant through the last two runs.
- Bench loop prints the settling time of the phase error (the last time it lies outside 10% of its first value, less its mean over the last 20 cycles) and the margin from that time to the end of the run.

## Results

Full runs of the deck at a 4 ps step limit, schematic, band and pump code from the ring bench's lock point of commit 9e36f6c:

| Figure | tt | ff |
|---|---|---|
| Free-running runs | 3 | 4 |
| First error | +3692 ppm | +13222 ppm |
| Errors of the later runs | +154, -9.0 ppm | +643, +33, +11.4 ppm |
| Output over the reference period ahead of the first reference edge | -322 ppm | -70 ppm |
| Phase error settled after | 34.1 ns | 93.7 ns |
| Margin to the end of the run | 202 ns | 142 ns |
| Worst phase error over the last 20 cycles | 1.98 ps | 5.17 ps |

At tt the lock run still starts 322 ppm slow, because the ring's frequency drifts while the bias generator comes up (see the note on the loop's bias start). The phase error has settled well ahead of the last 20 cycles at both corners. The ss corner was not run in full.
