# PFD x keeper discharged the armed node

The first PFD gave no up or dn pulse at all in benches/pfd_tb.sp at tt. The arming node x went low on every rising ref edge, and y never evaluated.

We had held x low after a reset with a series pair of weak NMOS gated by the clock and by y. At a rising edge both gates are high for a moment, because y is still precharged, so the keeper discharged x before the evaluate stack could pull y down.

We replaced it with a weak staticizer on x (a minimum inverter sensing x and a long, one-fin inverter driving back). It holds whichever state x has, the clear device overpowers it on reset, and the arming pair overpowers it while the clock is low. The same bench at tt then showed pulses on every edge.
