# Slow reference start

With a 2 pF filter capacitor on the vdd/2 divider, Iref stayed near 6 uA for the first 80 ns after vdd came up and was still rising at 470 ns, at 9.75 uA (bias_gen_tb, tt, schematic).

The capacitor sat on the 50 kOhm Thevenin resistance of the divider, a 100 ns time constant ahead of the reference loop, and vref crept up long after the loop itself had settled.

The capacitor is now 0.2 pF, a 10 ns time constant. With the 50 ns supply ramp the bench now uses, both currents reach 90% of their final value 16 ns after vdd reaches 90% at tt and 29 ns after at ss.
