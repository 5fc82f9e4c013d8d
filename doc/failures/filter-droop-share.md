# Ring tracked the logic by less than one for one at tt and ss

The first run of bench droop held vctrl at its 5.0 GHz value while the supply fell 10%. The ring slowed by 14.8% at tt, 12.6% at ss and 16.7% at ff, while the FO4 chain slowed by 14.95%, 15.0% and 13.1%. The tracking ratio was 0.989 at tt and 0.838 at ss, under the 1.0 of droop_tracking_ratio, and 1.27 at ff.

## Cause

No run has isolated it. The likely cause is in the equalizers, which set part of the ring's speed through ideal series resistors with a current fixed by vctrl, not by vdd. As the supply falls the inverters weaken and the equalizers keep their share, so part of the ring's speed does not follow the supply. At ss, with the higher thresholds, the inverters lose most, which fits the lowest ratio there.

## Fix

- Half of C1 and half of C2 return to vdd. With the pump and the hold switches off the filter keeps its charge, so a held vctrl falls by half of the droop. The loop sees the sum of each pair, so nothing else moves at a steady supply.
- Ring runs at the drooped supply gave 4.4 GHz/V at ss (band 3) and 3.6 GHz/V at ff (band 18) below the held vctrl. From those, a share of 0.45 was the least that met 1.0 at ss and 0.6 the most that kept 1.5 at ff, and 0.5 lies between.
- The share is one property of the filter that bench droop reads from the netlist, next to the values the model reads.
