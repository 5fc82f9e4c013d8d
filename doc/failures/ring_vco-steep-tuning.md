# Ring VCO: tuning gain bunched at the bottom of the window

With one slvt equalizer pair behind 100 kOhm, band 0 at tt (ring_vco_tb) ran at 5.57 GHz at vctrl = 0.2 V, 8.22 GHz at 0.35 V and 9.28 GHz at 0.5 V. Nearly all of the tuning sat in the lower half of the window, so the local gain near the middle tap was far from the chord of the outer taps.

One device turns on over about 0.1 V near its threshold and the resistor then holds its conductance flat, so the curve is an S that is steep at one end of the window. A bare long-channel equalizer rises the other way, convex and ever steeper.

We split the equalizer into three pairs with slvt, lvt and rvt thresholds, each behind its own resistor, so their onsets fall below, inside and near the top of the window. In the final cell, with six-fin pull-ups and pull-downs, the tt run of bench_ring gives chord gains of 1.01 to 1.08 per volt in bands 0, 7, 15 and 31, and the worst local gain near the middle tap is 11.5% off the chord. That is still above the 10% we aimed for, and at ff the same figure is larger because the onsets move up at -40 C.
