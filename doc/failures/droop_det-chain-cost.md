# Droop detector chain slowed the loop deck by a fifth

The first detector delayed the reference by 34 stages of two INVx1-sized inverters, 157 devices with the flop. Placed in pll_core, it made a 12 ns slice of the loop deck at tt (band 8, code 16, preset 0.35 V) take 64.3 s of CPU against 52.4 s without it, with the same 3031 time points. The lock runs at 4 ps steps are the longest part of CI, so this alone would have added minutes at every corner.

## Cause

Every BSIM-CMG device is evaluated at every time point, whether or not its node moves. The chain toggles once a reference period, but its 136 devices were each paid for at the ring's time step.

## Fix

- The chain is 8 stages of two INVx1-sized inverters, each inverter driving 2.5 fF (times cscale) beside its wire load, so 53 devices carry the same delay.
- The same slice with this chain and the filter below took 48.4 s of CPU, within the spread between runs on this machine.
- A first sizing of 2.2 fF gave t_late 188.9 ps at ff and a margin of 14.1 ps, under the 20 ps of droop_detect_margin, because the load spreads with cscale (0.9 at ff). At 2.5 fF, bench droop gave t_late 207.8 ps and a margin of 33.0 ps at ff, against 207.7 ps and 36.8 ps for the 34-stage chain.
