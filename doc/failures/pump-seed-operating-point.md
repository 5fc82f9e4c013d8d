# Pump bench lost operating points of single mismatch seeds

At ff with slow passives (0.735 V, -40 C, rscale 1.2, cscale 1.1), mismatch seed 16 of benches/charge_pump_tb.sp stopped in the sweep that measured the down current above vhold. Gmin stepping, source stepping and the transient operating point all failed, with "timestep too small" at node iref. Later versions of the pump met the same failure on other single seeds: seed 4 at tt moved to -40 C, seed 3 at ff with slow passives in the noise operating point, and the PFD run at ss and -40 C. Each of these operating points exists. A plain `op` or a solver option such as `noopiter` or `gmin=1e-14` found it, while the same analysis with default options did not.

The deck was at fault in three ways:

- Iref came from an ideal current source, so Newton could drive the iref node to any voltage while the cascode bias that lets the reference conduct was still off. The bias generator's mirror can't lift iref above vdd.
- The sweep for the down current above vhold switched the up side fully off, which left pup and the source drains to leakage alone. The pump never meets that state in use.
- ngspice tries a plain Newton start from zero before gmin stepping, and for some seeds that start ended where no stepping recovered.

We put a one-fin diode clamp from iref to vdd in the bench, which leaks 0.7 nA at ff and 125 C, and let the operating points go straight to gmin stepping. The down current above vhold is now the up current less the net current with both sides on, as below vhold. On the nominal pump at ss and -40 C the two ways of taking the down current agreed within 14 nA from 0.35 to 0.65 V. The noise analysis now runs for the nominal pump only, which prints the figure. With the clamp, all three failing seed decks ran through with and without `noopiter`. The PFD bench also skips the plain Newton start, now in its own deck, because the PFD alone lost its operating point at ss and -40 C without it.

The seed decks were run again with the clamp, as the current sweeps of the nominal pump and of the 16 seeds. All 136 ran at the eight vertices of the ranges (ss and ff with their passives, 0.665 and 0.735 V, -40 and 125 C), and all 306 ran at -40 C for tt, ss and ff at 0.665, 0.7 and 0.735 V with cwire at 0.15e-15 and 0.30e-15. bench_pump through scripts/measure.py also completed at tt and at every vertex, so no seed deck needed a further change.
