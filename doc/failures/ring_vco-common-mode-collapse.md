# Ring VCO: differential mode lost at high vctrl

The first delay cell had a bare slvt equalizer pair (120 nm, one fin) and a one-fin cross-coupled pair. In the exploration deck at tt, a ring without bands loaded by 2 fF a node, it tuned from 4.04 GHz at vctrl = 0.2 V to 5.26 GHz at 0.4 V. At 0.5 V the oscillation was irregular, and from 0.6 V up out_p and out_n moved together (their difference stayed below 1 mV) in a common-mode ring.

The equalizers short each output pair, and with no limit on their conductance the differential gain of a stage fell below the level that sustains the differential mode, while the common mode does not see them at all.

We put a resistor in series with every equalizer, so its conductance saturates at the resistor's value. With a 20 nm slvt pair behind 100 kOhm the same deck oscillated differentially at every point from 0 to vdd. The product cell also has a two-fin cross-coupled pair.
