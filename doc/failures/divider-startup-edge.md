# Divided edge at time zero taken as the first edge

The first divider run (divider_tb, tt, 4.75 GHz, N = 19) printed first_cycles = -4.8 and one interval of 24.3 ring cycles next to two intervals of exactly 19.

With `uic` every node starts at 0 V, and the static output flop settles in the first 10 ps with div_clk briefly above mid-rail. The measurement counted that rise as the first divided edge, although it came before rst fell.

Every divided edge is now taken only after rst falls (`td` on the `.meas` lines and the same cut in bench_divider.py). The rerun gave 19, 19 and 19 ring cycles at tt, and the first edge 19.5 ring cycles after rst falls.
