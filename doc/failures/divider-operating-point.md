# Prescaler and divider have no operating point

The first prescaler run (prescaler23_tb, tt, 9 GHz, mc high) printed a correct ratio of 3, but the log showed "Dynamic gmin stepping failed" and "True gmin stepping failed" before source stepping found a solution, so the runner voided the run. A later `.op` of the prescaler, divider and cal counter together, with the clock held at 0 V or at mid-supply, failed outright at tt, ss and ff, and still failed with `.option rshunt` from 1e9 down to 1e7 Ohm.

The ratioed latches and the TSPC stages hold state on nodes that are left floating while the clock stands still. At DC those nodes are set only by leakage, and Newton does not converge on them. A single TSPC flop with its clock at 0 V already needs source stepping.

We start every bench of these blocks from `uic` instead of a DC solution. rst is held for the first nanosecond and cal keeps the prescaler at divide-by-2 during that time, so every flop has been clocked into a valid state before anything is measured. The same runs then passed at tt, ss and ff with no warning in the log. Any deck that contains these blocks must start the same way.
