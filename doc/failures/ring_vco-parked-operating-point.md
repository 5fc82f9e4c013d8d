# Ring VCO: gmin stepping on the parked ring

The first ring_vco_tb runs took the operating point with en low before each transient. The log showed dynamic gmin stepping on every point, and the fine sweep at tt was voided by "singular matrix: check node n.xring.nd3_p#di", an internal node of a dummy load whose terminals all sit at vss.

With en low, stage 1 and stage 2 fight their park devices through the crossed connections, so the parked state is a ratioed DC solution that Newton reaches only through gmin stepping, and the stepping makes the dummy devices' internal nodes singular.

Both ring benches now start under uic from the parked pattern (p1 low, p2 high, p3 low, out_p high) set with .ic, with en_b at vdd. The enable then rises at 20 ps. The warning and the stepping no longer appear in the tt, ss and ff logs.
