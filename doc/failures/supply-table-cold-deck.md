# Supply table stopped at ss, 0.665 V and -40 °C

`make crossings` on commit 35866a8 failed bench blocks at ss, 0.665 V and -40 °C. The supply table's ring deck for band 3 at 0.9 of the supply (0.5985 V) stopped on its measure with "edge_last out of interval", so the droop job ended and the point printed no droop figures. The point's other figures were printed and meet their rows.

## Cause

The supply table sizes each ring deck from the periods of band 0 and band 31 in the ring table at the corner's supply, scaled as a ring whose speed follows the supply in proportion (`ring_periods` in scripts/bench_supply.py). At -40 °C and 0.6 V the ring slows by more than that, so the run held fewer than the five rising edges that the deck measures. At the ss corner itself, at 125 °C, the same sizing holds.

## Fix, not made yet

Each supply's decks should be sized from a probe of band 0 and band 31 at that supply, as bench ring sizes its own decks at the corner (`expected_periods`), in place of the linear scaling. It has not been made or run, and the miss stands in `signoff/pending` as `crossing-supply-table-cold`.
