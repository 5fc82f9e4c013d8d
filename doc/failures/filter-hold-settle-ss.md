# Hold settling close to its limit at ss

With 64-fin tap switches in the generator and a 128-fin hold switch on the C1 node, C1 settled to within 1 mV of the tap in 31.0 ns at ss, against 8 reference cycles of 32 ns (loop_filter_tb through bench_bias, ss, schematic).

The settling path is the string, the tap switch and the hold switch in series into C1 at 7.6 pF, and the switches were about a third of it near the high tap at 0.665 V.

The tap switches are now 128 fins and the hold switch 192 fins, which gives 27.2 ns at ss.
