# Ring VCO: band steps set by the bottom-plate wire load

The first two-segment bank used capacitors of 0.115 to 1.95 fF, sized as if each one's full value reached the output. The tt table from ring_vco_tb gave steps from 1.5% to 16.5% instead of the near-even 5% we had sized for, and bit 1 moved the frequency 2.9 times as far as bit 0 rather than twice.

Each capacitor reaches ground through a switch whose drain node carries its own cwire of 0.15 fF. When the switch is off, the capacitor and that node sit in series, so a small capacitor loses most of its weight and a large one keeps most of it. We measured the effective weights from a tt sweep of all 32 codes at the middle tap and fitted a bottom-node load of 0.18 fF.

We sized the capacitors with that fit, and bit 4 now also widens bits 0 to 3 through a second bank in series with their switches. After the cell was scaled to six-fin drivers we refitted the bottom-node load at 0.23 fF. With the final values the tt run of bench_ring gives a largest step of 8.6% and the ss run 9.5% against a mean near 5.8%. The steps are larger than 5% because the bank must also span the spread of the corners. The wire-load study at 0.3 fF will move these weights again.

These weights had been fitted before the cell was doubled for noise, and a fit on the doubled cell showed bit 0 too heavy and every carry too light. When the fixed load was cut to 1.12 fF, so that band 0 holds 5.0 GHz at ss with every wire load doubled, the bank was refitted. The present weights come from a linear fit of 1/f over the 32 codes at tt and ff with 0.15 fF and at ss with 0.30 fF. They run above binary, so that the carries into bands 1, 2, 4, 8 and 16 are no larger than the other steps, and bench_ring gives a largest step of 9.3% at tt and ff and 10.7% at ss. The note on the ring with doubled wire loads gives the capacitors before and after and the runs.
