# Ring kick bench read the period creep as a phase step

The first impulse-sensitivity runs at tt (band 7, vctrl 0.371 V, 20 settling cycles) fitted a separate line through four crossings of out_p - out_n on each side of every kick. The four windows without a kick gave steps of -0.69, -0.35, -0.70 and -0.41 mrad, all of one sign, while a 60 aC kick at the peak of the sensitivity moves the phase by about 15 mrad. Runs with 30 aC and 120 aC kicks gave the same four steps, since every run is the same up to its first kick.

The ring's period was still falling after the settling cycles, from 199.63 ps at 4.3 ns to 199.53 ps at 18 ns. A line on each side, extrapolated to the event, turns that curvature into a step of about three times the change of period per cycle. We did not trace which node creeps.

The two lines now share one slope. For windows of equal length a steady creep then gives no step, because the shared slope is the chord between the two windows. On the same run the four windows gave 0.41, 0.16, 0.03 and 0.04 mrad. The bench also settles for 30 cycles before the first window.

A kick whose centre fell 1 ps after a crossing of out_p - out_n also moved that crossing, which then sat in the line before the kick. At phase 0.00 this gave 0.075 rad/fC between neighbours of 0.19 and 0.145 rad/fC. Crossings later than the start of a kick are now left out of the line before it, and the kicks are seven cycles apart so that four crossings remain on that side.
