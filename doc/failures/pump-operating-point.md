# Pump operating points failed to converge

Many operating points of benches/charge_pump_tb.sp failed gmin stepping, which voids the run even when source stepping then recovers. The cases included the op with en low at ff, the code-15 op for mismatch seed 8 at ff, the op with both switches off at ss, and several sweep starts at ss. Skipping gmin stepping in favour of source stepping moved the failures to tt.

The steered pump has nodes that only leakage defines in some static states. These are the drain nodes with en low or with both switches of one side off, and the dump node whenever its follower is out of range (near either rail) or has to take a whole one-sided current.

We kept gmin stepping with a 1 Tohm shunt on every node and took every hard state out of the operating points. En is dropped during a transient, and the leakage is read in the idle time of the same transient. Each sweep starts at vhold after a reset and runs out to one rail. The idle side of the pump is switched fully off in the one-sided sweeps, and the down current below vhold is the up current less the net current with both on. We found that ngspice carries state across a reset, so the order of the sweeps matters. Widening the amplifier pair from 16 to 48 fins cut the worst mismatch of seed 15 at ff from 29% to 10%, but made two of the ss sweeps fail again, so the pair stays at 16 fins.
