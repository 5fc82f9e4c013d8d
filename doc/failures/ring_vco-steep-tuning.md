# Ring VCO: tuning gain bunched at the bottom of the window

With one slvt equalizer pair behind 100 kOhm, band 0 at tt (ring_vco_tb) ran at 5.57 GHz at vctrl = 0.2 V, 8.22 GHz at 0.35 V and 9.28 GHz at 0.5 V. Nearly all of the tuning sat in the lower half of the window, so the local gain near the middle tap was far from the chord of the outer taps.

One device turns on over about 0.1 V near its threshold and the resistor then holds its conductance flat, so the curve is an S that is steep at one end of the window. A bare long-channel equalizer rises the other way, convex and ever steeper.

We split the equalizer into three pairs with slvt, lvt and rvt thresholds, each behind its own resistor, so their onsets fall below, inside and near the top of the window. Once the pull-up and pull-down grew to three fins, the tt run of bench_ring gave a chord gain of 0.89 to 1.03 per volt across bands 0, 15 and 31, with the worst local gain 11.8% off the chord near the middle tap.
