# Supply table stopped at ss, 0.665 V and -40 °C

`make crossings` on commit 35866a8 failed bench blocks at ss, 0.665 V and -40 °C. The supply table's ring deck for band 3 at 0.9 of the supply (0.5985 V) stopped on its measure with "edge_last out of interval", so the droop job ended and the point printed no droop figures. The point's other figures were printed and meet their rows.

## Cause

The supply table sizes each ring deck from the periods of band 0 and band 31 in the ring table at the corner's supply, scaled as a ring whose speed follows the supply in proportion (`ring_periods` in scripts/bench_supply.py). At -40 °C and 0.6 V the ring slows by more than that, so the run held fewer than the five rising edges that the deck measures. At the ss corner itself, at 125 °C, the same sizing holds.

## Fix

Each supply's ring decks are now sized by a probe of band 0 and band 31 at that supply (`ring_run` in scripts/bench_supply.py runs them through `bench_ring.sweep`, which probes once for each header). Bands 3 and 4 at ss, 0.5985 V and -40 °C then ran through alone (3.75 to 4.72 GHz for band 3). The point has not been rerun in `make crossings`; the row `crossing-supply-table-cold` stays in `signoff/pending` until it is.
