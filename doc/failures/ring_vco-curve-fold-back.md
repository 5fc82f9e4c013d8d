# Ring VCO: tuning curve folds back above the window

The first three-threshold equalizer used a 200 nm rvt pair with no resistor for the top of the window. The tt run of bench_ring stopped in the lock-point search with "sweep is not monotonic": in band 6 the frequency peaked at 6.11 GHz near vctrl = 0.6 V and fell to 5.77 GHz at vdd.

Once its channel forms, the long device adds its gate capacitance to both outputs, and above 0.6 V that slows the ring faster than the extra equalization speeds it. A loop that overshoots past the peak would then see the gain change sign.

We replaced it with a 60 nm rvt pair behind a resistor. The tt run of bench_ring with the final cell rises up to about 0.65 V and then falls by at most 0.5% to vdd. At ss the peak sits near 0.58 V and the fall to vdd reaches 2.3% in band 31, so a loop driven more than 0.1 V above the window still meets a small gain of the wrong sign there. The lock-point search uses only the points inside the window.
