# Ring VCO: tuning curve folds back above the window

The first three-threshold equalizer used a 200 nm rvt pair with no resistor for the top of the window. The tt run of bench_ring stopped in the lock-point search with "sweep is not monotonic": in band 6 the frequency peaked at 6.11 GHz near vctrl = 0.6 V and fell to 5.77 GHz at vdd.

Once its channel forms, the long device adds its gate capacitance to both outputs, and above 0.6 V that slows the ring faster than the extra equalization speeds it. A loop that overshoots past the peak would then see the gain change sign.

We replaced it with a 60 nm rvt pair behind 100 kOhm. The curve now rises up to about 0.6 V and falls by less than 1% from there to vdd in bands 0 and 31 at tt. The lock-point search uses only the points inside the window.
