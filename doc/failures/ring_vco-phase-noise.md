# Ring VCO: phase noise of the first-cut ring leaves too little jitter margin at ss

The first jitter estimate used the first-cut ring, which draws 0.18 mW at 5 GHz at tt and 0.11 mW at ss, against the 3 mW of the plan. The ring noise bench (scripts/ring_noise.py, at the lock points of the last CI run) gave free-running white coefficients of 2.57e4 rad^2 Hz at tt (band 7, 0.371 V) and 7.06e4 rad^2 Hz at ss (band 0, 0.290 V), that is -78.0 and -74.0 dBc/Hz at 1 MHz. Folded through the linear loop by scripts/jitter.py with that run's loop parameters, with a flat pump noise of 7 pA/sqrt(Hz) in place of the pump bench, these give 2.6 ps at tt and 3.8 ps at ss, of which the ring takes 2.5 and 3.7 ps. The specification asks for 4 ps, and the plan for 25% of margin, so ss missed the margin.

The ring's white phase noise falls in proportion to its capacitance at a given frequency, so we doubled every width and capacitor of the delay stage and halved the equalizers' series resistors, which keeps the ratios that set the curve's shape. The bottom-node parasitics of the band bank and the wire loads did not double, so band 0 ran 28% fast (11.1 GHz at tt). A sweep of band 0 and band 31 at tt with the fixed load at 1.5, 2.5 and 3.5 fF put band 0 back at 8.7 GHz with 3.5 fF, and band 31 moved from 1.17 to 1.12 GHz at 0.2 V.

The ring bench then gave, at tt, ss and ff, f_low of 1.12, 0.65 and 2.07 GHz, f_high of 8.74, 5.69 and 13.4 GHz, band overlap of 71 to 73%, a largest band step of 9.9% and a gain linearity figure of 11.8, 9.8 and 14.2%, with Kvco at 5 GHz of 5.0, 5.8 and 3.7 GHz/V. The ring draws 0.36 mW at 5 GHz at tt. Bench blocks at ss on the doubled ring gave 2.68 ps with the trim constant at 186, of which the ring takes 2.46 ps, and 2.64 ps with 196 in the .ci/run of commit 5a36966.
