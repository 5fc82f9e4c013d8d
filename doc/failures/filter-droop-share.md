# Ring tracked the logic by less than one for one at tt and ss

The first run of bench droop held vctrl at its 5.0 GHz value while the supply fell 10%. The ring slowed by 14.8% at tt, 12.6% at ss and 16.7% at ff, while the FO4 chain slowed by 14.95%, 15.0% and 13.1%. The tracking ratio was 0.989 at tt and 0.838 at ss, under the 1.0 of droop_tracking_ratio, and 1.27 at ff.

## Cause

No run has isolated it. The likely cause is in the equalizers, which set part of the ring's speed through ideal series resistors with a current fixed by vctrl, not by vdd. As the supply falls the inverters weaken and the equalizers keep their share, so part of the ring's speed does not follow the supply. At ss, with the higher thresholds, the inverters lose most, which fits the lowest ratio there.

## Fix

- Half of C1 and half of C2 return to vdd. With the pump and the hold switches off the filter keeps its charge, so a held vctrl falls by half of the droop. The loop sees the sum of each pair, so nothing else moves at a steady supply.
- Ring runs at the drooped supply gave 4.4 GHz/V at ss (band 3) and 3.6 GHz/V at ff (band 18) below the held vctrl. From those, a share of 0.45 was the least that met 1.0 at ss and 0.6 the most that kept 1.5 at ff, and 0.5 lies between.
- The share is one property of the filter that bench droop reads from the netlist, next to the values the model reads.

## The ring with PMOS-limited equalizers

The equalizers behind PMOS limiters made the ring follow the supply more than the resistors did, so the half share overshot at ff: bench droop gave a tracking ratio of 1.57 at ff in the `.ci/run` of commit 3c46107 (1.36 at tt run alone, 1.19 at ss), over the 1.5 of droop_tracking_ratio.

Ring decks at the corner's supply and at 0.9 of it, 31 points from 0.20 to 0.50 V, for the three bands around 5.0 GHz at each corner (run outside the repository through scripts/bench_ring.py on the working tree of this change), gave the ring's fall at 5.0 GHz with vctrl held at the lock point less the share times the droop:

| Corner, band | Lock point (V) | Share 0 | 0.2 | 0.5 | FO4 chain |
|---|---|---|---|---|---|
| tt, 8 | 0.353 | 18.21% | 19.00% | 20.31% | 14.95% |
| ss, 2 | 0.361 | 15.34% | 16.44% | 17.91% | 15.00% |
| ff, 17 | 0.342 | 18.13% | 19.17% | 20.60% | 13.14% |

The ring alone now tracks 1.02 (ss) to 1.38 (ff) times the chain, so the held vctrl needs only a small share. An eighth puts both ends near the middle of 1.0 to 1.5. C1 is 11.9 pF to vss and 1.7 pF to vdd, C2 0.595 pF and 0.085 pF; the sums, and so the loop, are unchanged.

Bench droop run alone at each corner on the working tree of this change (`scripts/measure.py droop --corner C --folder /work/runs/s1/droop_C`): tracking_ratio 1.252 at tt, 1.069 at ss and 1.431 at ff, with filter_supply_share 0.125 and the same detect margins (135.27, 289.38 and 33.04 ps).
