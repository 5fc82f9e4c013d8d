# Window bench stopped at an output edge

The first window bench, at tt and 0.7 V with a 10 mV/us ramp, stopped with "timestep too small" as an output toggled. ngspice named en, or vctrl with en held by an ideal source, which is only the first free node: Newton failed at every step down to 1e-20 s, so a device evaluation had gone bad rather than the step being too long.

## Cause

The first block drove below from a NAND of the second stage and en, followed by an inverter. That inverter's input node carried only its wire load and one gate, and it swung rail to rail within a single step of a few nanoseconds. Runs without the inverter, or of the same gates on a slow ramp outside the block, ran through, and a bare inverter chain on a 50 us ramp ran through at a 5 ns limit.

Neither integration nor tolerance cured it: gear, backward Euler (xmu 0 and gear of order 1), KLU, gmin 1e-10, rshunt, itl4 of 100, trtol 1 and charge tolerances of 0.1 fC down to 0.1 aC all stopped at the same edge. A charge tolerance of 0.1 fC with xmu 0.49 carried a 20 ns run past three edges instead of one.

| Step limit (tt, 0.7 V) | NAND and inverter | Third stage and NOR |
|---|---|---|
| 5 ns and over | stopped | stopped |
| 3.3 to 4.7 ns | stopped | stopped |
| 2 ns | stopped | ran, 11.8 s |
| 1 ns | stopped | ran, 23 s |
| 0.1 ns | ran, 266 s over a 92 us run | not run |

## Fix

below now comes from a third stage, biased at one unit, through a NOR with enb, as above does from the second stage, so no fast node drives another gate. That made most edges pass at 2 ns but not all, and the same stop came at power-up and at an edge on en.

The deck therefore never switches en or ramps the supply with the block enabled. A short run with en low starts from 0 V on every node with the supply ramped in 100 ns, because its operating point at ff, -40 C and 0.665 V ended in NaN, and the run with en high starts from its operating point. The step limit starts at 2 ns, and the script tries 1.7, 1.3, 1, 2.3, 1.5, 1.1 and 0.7 ns in turn after a timestep abort. In four cases at ff and ss (both supplies, two seeds) every case ran through at one of them, where a deck that ramped the supply with en high had stopped at power-up at ff and 0.735 V at every limit.

In the bench's runs at tt, ss and ff (34 cases each), 10 cases at tt, none at ss and 24 at ff ran through at another limit than 2 ns, the shortest used being 1 ns. No fix of the underlying evaluation was found, and a case that stops at every limit fails the bench.
