# SLVT pmos cascodes leaked with the pump disabled

With en low and both switches on, benches/charge_pump_tb.sp printed 1960 nA into vctrl at ss and 97 nA at tt. At code 0 the ss up current was 20.1 uA against 18 uA. The disabled segments were turned off by their pmos cascode gates, and slvt cascodes with zero gate drive still passed about 25 nA a fin at 125 C.

We moved the pmos cascodes and their bias diode to rvt, which leaves the slvt sources for the amplifier's output range. The disabled current at ss fell to 44 nA, and the code-0 current at ss came to 18.8 uA.
