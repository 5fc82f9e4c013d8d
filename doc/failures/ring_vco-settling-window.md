# Ring deck measures inside the ring's start-up settling

The model's local ring gain missed the plan's 3% at ss: bench blocks at the ss corner (the point ss_0v665_125 of `make crossings` on commit d933d25, which is the ss corner's header) printed a worst difference of 3.93% at channel 9, band 4, vctrl 0.388 V, 5.31 GHz/V in the model against 5.105 GHz/V from the ring deck at ±10 mV. That lock point lies on a grid point of the model's table, so the model's gain there is the spline's tangent through the table.

## What the runs show

- A dense sweep of bands 0, 4, 8, 12 and 20 at ss from 0.215 to 0.450 V in 5 mV steps, made with `bench_ring.sweep` outside the repository, has single steps where the 5 mV gain jumps and comes back: band 4 reads 6.28, 7.63 and 6.30 GHz/V across 0.230 to 0.235 V and 5.27, 6.26 and 5.27 GHz/V across 0.405 to 0.410 V, band 0 reads 7.68, 10.71 and 7.45 GHz/V across 0.315 to 0.320 V. Each is a lasting step of about 0.13% in the frequency, not a noisy point.
- The ring deck starts every point from the parked state and measures four cycles from the first rising crossing after four expected periods, the band's period at vctrl = 0. A copy of the deck run for 60 expected periods at band 4, 0.388 V, ss, reading four cycles from the k-th rising crossing, gives 4.665 GHz from the first, 4.749 GHz from the fifth (the figure the deck prints), 4.763 GHz from the ninth, 4.773 GHz from the 21st and 4.776 GHz from the 41st and later. The deck's figure is 0.58% low there, and at its window the ring still speeds up by about 0.2% in two cycles.
- As vctrl raises the frequency, the window's first edge moves one cycle earlier in the settling whenever the ring fits one more cycle into the four expected periods, and the figure steps by the settling of one cycle. Those are the steps of the dense sweep.
- The same deck copy at each point of band 4's grid inside the window gives a deficit of 0.90% at 0.200 V, 0.70% from 0.240 V, 0.58% from 0.314 V and 0.45% from 0.406 V, so the table carries a step of 0.13% between 0.388 and 0.406 V, beside the lock point.
- The model's tangent (natural spline with the Fritsch and Carlson limit, as model/analog_params.sv fits it) through band 4's window points as the deck reads them gives 5.297 GHz/V at 0.388 V against 5.105 GHz/V from the same deck's ±10 mV points, +3.76%. Through the settled figures (cycles 41 to 45) it gives 5.131 GHz/V against a settled ±10 mV gain of 5.121 GHz/V, +0.20%. The difference is the table's measurement, not the grid or the spline.
- A step of vctrl from 0.369 to 0.388 V after 5 ns in one transient reads 4.7743 GHz half a nanosecond after the step, the same as a start from the parked state reads at the same time (4.7744 GHz), and then 4.776 GHz. The slow part of the settling is not started again by a small step of vctrl. The floating nodes of the open band switches still move: the average of stage 1's lo0_p falls from 0.248 to 0.239 V over 10 ns. That is a candidate for the slow part, not traced further.

The same deficit, of 0.4% to 0.9%, is the likely reason that the model's band curve needed scaling by 1.0046 at tt, 1.0088 at ss and 1.0177 at ff to pass the transistors' first frequency in the phase step (note on the model's phase step), and the steps of the fine sweep feed the gradient behind the ring's gain linearity figure. Neither was shown by a run.

## Fix

The deck now runs one transient a band: vctrl holds its first point for 40 expected periods, then steps through the points in a staircase (half a period of ramp, two and a half to settle, four measured cycles and one spare). Bench ring, bench blocks' ring table, the ring gain check, the supply table and the droop bench all read settled cycles through it. Band 6 at tt with the resistor cell read 0.2% to 0.4% higher than from the separate runs. A dense sweep of band 17 at tt on the cell with PMOS limiters, in 5 mV steps, gives the same gain at each step within 0.07 GHz/V (3%) with 40 or 120 periods of run-in, and within 0.17 GHz/V (7%) read downwards (design note on the equalizers behind PMOS limiters). A 17-point sweep of one band costs about as much as the 17 separate runs did; a sweep of two points costs 56 expected periods against 20, so bench ring's CPU time rose from about 215 s to 788 to 863 s a corner in the `.ci/run` of commit 3c46107, with the fine sweeps now covering the bands of all eleven channels and the deck's gain read over 10 mV either side of each lock point.
