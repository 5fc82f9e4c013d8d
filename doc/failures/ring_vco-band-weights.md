# Ring VCO: band steps set by the bottom-plate wire load

The first bank used binary capacitors of 0.1 to 1.6 fF. The tt table from ring_vco_tb gave steps from 1.5% to 16.5% instead of the near-even 5% we had sized for, and bit 1 moved the frequency 2.9 times as far as bit 0 rather than twice.

Each capacitor reaches ground through a switch whose drain node carries its own cwire of 0.15 fF. When the switch is off, the capacitor and that node sit in series, so a small capacitor loses most of its weight and a large one keeps most of it. We measured the effective weights from a tt sweep of all 32 codes at the middle tap and fitted a bottom-node load of 0.18 fF.

We sized the capacitors with that fit, and bit 4 now also widens bits 0 to 3 through a second bank in series with their switches. The next tt sweep gave steps of 3.6% to 6.9% over all 31 transitions. The wire-load study at 0.3 fF will move these weights again.
