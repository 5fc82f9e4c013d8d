# Ring VCO: device caps on every equalizer pair halve the gain

The ring's tuning curve changed shape at the crossings of the ranges because each equalizer pair was capped by an ideal resistor. A DC run of one branch of each pair, with one output at vdd and the other at vss, showed where each pair meets its resistor. The slvt and lvt pairs drop over 85% of vdd across their resistors from vctrl = 0.3 V at every condition, and the rvt pair does so from 0.5 V at tt and ff and near 0.6 V at ss. Above 0.5 V the sum of the three is set by the resistors alone, at 22.8 uA at tt, 17.5 uA at ss and 30.2 uA at ff. With fast passives at ss it reaches 24.9 uA, 1.4 times the ss figure, into a ring of the same strength. In ring_vco_tb at that crossing the differential swing of band 0 falls from 1.26 V at vctrl = 0 to 0.28 V at vdd, so the ring nears its common-mode mode and the frequency falls after 0.54 V. With slow passives at ff the caps pass 20.5 uA against 30.2 uA at ff into the strongest ring, so the gain drops.

We first replaced every resistor by a one-fin PMOS rvt with its gate at vss (200 nm for the slvt pair, 240 nm for the lvt pair and 100 nm for the rvt pair), sized to pass the old caps' currents at tt. Its current follows the process, temperature and supply of the ring's own pull-ups. In ring_vco_tb, band 0 over 17 vctrl points from 0 to vdd, the relative chord gain fell to 0.44/V at tt against 1.08/V before. With slow passives at ff band 0 peaked at 11.93 GHz near 0.5 V and fell by 1.8% to vdd, and at tt it fell by 0.3% above 0.53 V. With fast passives at ss it rose to vdd.

A PMOS passes current well only from the high output, so each branch serves one direction of the swing and a pair passes about half the current of its resistors. Once every pair is capped, a higher vctrl only adds gate capacitance, so the curve flattens and then falls. The top pair must therefore stay uncapped up to vdd.
