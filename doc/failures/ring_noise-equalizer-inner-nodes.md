# Ring noise bench accepted a frozen point with an equalizer node at kilovolts

With the equalizers behind PMOS limiters and the fixed load cut from 1.12 to 0.80 fF, the ring noise bench stopped on its own check of the frozen operating points: in the `.ci/run` of commit f78085d (which also had the rvt limiter doubled) at tt, point 10 of 32 put vctrl at -9.4 kV and the equalizers' inner nodes at -4.4 kV, so bench blocks at tt printed nothing. `scripts/ring_noise.py --corner tt` on the cell with 0.80 fF alone, run outside the repository on the working tree of this change, ran through at band 8 and 0.30 V (4.875 GHz) and at band 8 and 0.36 V (5.156 GHz), and stopped at band 9 and 0.33 V, point 8, with the inner node of xs1's lvt equalizer at -2.21 kV.

## Cause

At a frozen point the eight stage outputs are held by sources, and each equalizer's inner node, between its PMOS limiter and its NMOS equalizer, hangs between two devices that can both be near off. Newton then has a solution far outside the rails where BSIM-CMG gives almost no conductance and the relative tolerance is met, as the buffer's tail node did at -40 °C before it got its nodeset. The 1 GOhm shunt on every node does not pull such a node back within the iterations.

## Fix

The deck sets a nodeset at mid-rail on the 24 inner nodes (three pairs, two sides, four stages). With it the same point, band 9 at 0.33 V at tt, ran through: 4.733 GHz, -80.16 dBc/Hz at 1 MHz. The check of every node against the rails stays, so a point that still lands outside them fails the bench.

## At ff, 0.665 V and -40 °C

In `make crossings` on commit d6d8ea7, bench blocks at ff, 0.665 V and -40 °C stopped on the same check: point 10 (band 15, 0.329 V) put vctrl at -15.5 kV, with 15.5 A through the deck's 1 kΩ Rvctrl, every equalizer's inner node near -7.3 kV and its drain node inside the device near -1 V. The nodesets on the inner nodes were in place; the node that ran away was vctrl itself, which only its source resistor holds.

The deck now also sets a nodeset on vctrl at its source's value and on en at vdd. The deck of that point, run alone with ngspice in a copy of its folder with `noise_runs = 0`, then put every node between the rails. The same change on all 32 frozen points at ss, 0.665 V, 125 °C, at ss, 0.735 V, -40 °C, at ff, 0.665 V, 125 °C and at ff, 0.665 V, -40 °C (128 decks) left every other operating point within 14 µV of the one without it.

## At ss, 0.665 V and -40 °C

In `make crossings` on commit bf82fb5, bench blocks at ss, 0.665 V and -40 °C stopped on the check again, with the nodesets on vctrl and en in place: point 8 (band 4, 0.297 V) put vctrl at -5.8 kV and the devices' thermal nodes near -2.7 kV, and point 28 ran away as well. A nodeset is only Newton's first guess, and Newton's first iterations left it.

The deck now sets `.option noopiter`, so the operating point starts with gmin stepping in place of plain Newton. Run alone with ngspice in copies of their folders with `noise_runs = 0`, both points then put every node between the rails, and so did point 10 at ff, 0.665 V and -40 °C without the nodesets. The 86 other frozen points of that run at ss, 0.665 V, -40 °C, at ss, 0.665 V, 125 °C and at ss, 0.735 V, -40 °C moved by 38 µV or less.

In the same `make crossings` run, bench blocks also stopped in the ring noise bench at ss with fast passives (point 29) and at ff with slow passives (point 3). Their decks, run alone with gmin stepping in copies of their folders, put every node between the rails, and 222 other frozen points of seven points of that run moved by 113 µV or less. Bench blocks has not been run whole again at those two points.

With gmin stepping in place, point 10 at ff, 0.665 V, -40 °C also ran through without the nodesets on vctrl and en, so those nodesets may no longer be needed. Neither they nor the older nodesets on the inner nodes have been taken out, since the 318 frozen points would need to be run again without them.
