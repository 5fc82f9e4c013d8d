# Ring deck's expected periods between the end bands

In `make crossings` on commit d6d8ea7, bench blocks at ss, 0.665 V and -40 °C stopped in its ring gain check: the ring deck of band 5 over 0.264, 0.274 and 0.284 V ended with "measure edge_last when(WHEN) : out of interval", and band 7's deck did the same.

## Cause

The ring deck sizes each band's staircase in cycles of an expected period. It took that period from a probe of bands 0 and 31 at vctrl = 0, with 5% margin, and filled in the bands between as a geometric series of the two ends. The bands are binary-weighted switched capacitors, and the series is not their shape: read against the series, the probed runs' ends tables at vctrl = 0.2 V (bench ring of that `make crossings` run) were slower by up to 17.4% at band 7 at ss, 0.665 V, 125 °C, 18.7% at band 7 at ss, 0.665 V, -40 °C, and 11.6% at band 24 at ff, 0.665 V, -40 °C, with two humps, one in each half of the code range, and band 16 close to the series.

Each point of a staircase reads four cycles after its first rising edge, within five expected periods, and the next point's ramp starts five expected periods after the read begins. A band slower than its expected period therefore reads into the next point's ramp at every point but the last, and at the last point runs out of edges. The gain check's last point sits 10 mV above a lock point in a slow band, so it stopped there; the other decks, whose last point is at or near vdd, ran through with reads that could reach into the ramp.

## Fix

- The probe of bands 0 and 31 stays. A second probe, sized at 1.3 times the ends' geometric series, measures bands 4, 8, 12, ..., 28 at vctrl = 0 in one run.
- Each band's expected period is interpolated geometrically between its probed neighbours, with the 5% margin. scripts/bench_ring.py writes it into the deck's points file as `period_K`, and the deck reads `period_$&code`.
- Resampled on the ends tables named above (every fourth band kept, the others interpolated), the ring lay within 1.7% of that interpolation at every band and at vctrl = 0.2, 0.33 and 0.47 V; against the old series it lay within 19%.
- The deck sized this way at that point ran bands 5 and 7 over the gain check's three points through (4.446, 4.497 and 4.541 GHz for band 5). The two probes took 17 s of wall time on one thread, with `make crossings` running beside them.
- The ring start deck runs only bands 0 and 31, where the series is exact, and keeps it.
