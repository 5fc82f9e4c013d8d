# PFD bench: no operating point at ss and -40 C

benches/pfd_tb.sp, run on its own with the first PFD at ss, 0.665 V, -40 C with slow passives (rscale 1.2, cscale 1.1), stopped with "Transient op failed, timestep too small". Dynamic gmin stepping, true gmin stepping and source stepping all failed first, and every node was NaN from the first step. Through scripts/bench_pump.py it ran, because the script added `.option noopiter` to the corner header, so the deck alone and `signoff sim` behaved differently from the bench.

The plain Newton start that ngspice tries before stepping is what the bench skipped, as the pump bench does. We moved `.option noopiter` into pfd_tb.sp, so the operating point goes straight to gmin stepping wherever the deck is run, and the script no longer adds it. With the option in the deck, the first PFD ran at the failing point.

We also tried a start without a DC solution: a 200 ps supply ramp with uic, and initial conditions at vhold on vctrl and on the pump's dump and replica nodes. At tt, with an earlier sizing of the new PFD, the PFD figures agreed with the DC start (pfd_reset_ps 44.76 ps in both), but the pump's charge in the swept cycles gave a charge gain of 0.685 and an offset of 19.6 ps, against 1.051 and 2.01 ps. Most likely the pump's bias had not settled by the first measured cycle at 5 ns, since its cascode gates sit on 50 fF fed by 2 uA. This start was not kept.

bench_pump (scripts/measure.py blocks, bench_pump only) ran with the new PFD and the deck option at tt, at ss and ff with doubled wire loads, and at all eight vertices of the ranges with the passives of each process corner: ss and ff, 0.665 and 0.735 V, -40 and 125 C. Every run completed, with every mismatch seed at the vertex's temperature and at the other end of the range.
