# Disabled string leakage with SLVT switches

With 512-fin SLVT devices as the string header and footer, the generator still drew 0.58 uA with en low (operating point of bias_gen with en low, tt, schematic).

The two wide SLVT devices in series across the supply leaked in subthreshold.

We use RVT for both. Their on-resistance is within a few percent of SLVT at full gate drive, and the disabled current fell to 19 nA in the same operating point.
