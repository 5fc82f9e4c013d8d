# Ring VCO: uncapped rvt pair folds the 5 GHz band at ff with slow passives

To recover the gain lost to the device caps, the slvt cap was shortened from 100 nm to 60 nm, the lvt pair kept its one-fin 160 nm device behind a 60 nm PMOS cap, and the bare rvt pair was lengthened to 200 nm. In ring_vco_tb, band 0 over 17 vctrl points, this gave chord gains of 0.89/V at tt and 0.81/V with slow passives at ff, and band 31 with fast passives at ss gave 0.89/V. With the lvt cap at 40 nm band 0 fell by 0.5% above 0.69 V at ff with slow passives, and with the rvt pair at 160 nm it fell by 0.04% there.

The full bench_ring run of the 200 nm cell through scripts/crossings.py at ff with slow passives held every row, with Kvco at 5 GHz of 4.53 GHz/V. Band 15, which holds 5 GHz there, rose to 6.052 GHz at 0.69 V and fell by 0.44% to 6.025 GHz at vdd, where the differential swing was down to 0.84 V. The ring is strongest at ff and cold, yet the rvt pair's current at vdd rises with it, so the top of the curve sits nearest the common-mode ring at this condition. The tt and ss runs of the same cell rose to vdd in every fine band.

We lengthened the rvt pair to 260 nm, which passes about 7 uA at vdd at tt. The same crossing then rose to vdd in bands 0, 15 and 31, with a last step of 0.13% in band 0 and 0.69% in band 15, at the cost of about 1% of gain.

The ff run of bench_ring with the 260 nm pair then showed the same fold in band 17, which holds 5 GHz at that corner, by 0.35% from 0.69 V to vdd, with Kvco at 5 GHz of 2.9 GHz/V. The cell was not adopted, and the ring keeps its resistors (see the note on the curve shape at the crossings).
