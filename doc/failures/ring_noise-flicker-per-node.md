# Per-node flicker hid the pull-up and pull-down sources

The first phase-noise estimate took the 1/f current into each stage output as one source, so the flicker term was the square of the cycle mean of h(t) sqrt(F(t)) at each node. At tt (band 7, vctrl 0.371 V) it gave 5.2e8 rad² Hz², one seventy-fifth of the upper bound from the weighted-sum .noise (3.9e10 rad² Hz²).

Listing every noise generator at 1 kHz showed where the difference comes from. At each node the pull-down NMOS carries the flicker while the node falls and the pull-up PMOS while it rises, and the sensitivity has opposite signs in those two parts of the cycle. Taken as one source, the two halves cancel in the cycle mean. They are separate devices, so their 1/f noise does not cancel.

The flicker term is now summed over devices, each with its own cycle mean. The node runs give the size of each device's current into every node it reaches, and the weighted-sum run gives the sign. On the same run this gave 4.5e9 rad² Hz², 8.7 times the per-node figure and one ninth of the bound. The per-node figure and the bound are still printed. In the tt run of the finished bench, with 32 frozen points, the term is 5.8e9 rad² Hz², of which the pull-up PMOS give 63%, the pull-down NMOS 20% and the cross-coupled pair 17%.
