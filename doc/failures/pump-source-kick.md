# Stopped pump sources gave 20% too much charge

In the first pump the switch at each output stopped its source between pulses. A pulse test of the pump alone at tt (vctrl held at 0.35 V, code 16) showed 101 uA at the start of a 200 ps up pulse and 60.6 uA after it, which was still falling slowly, against 50 uA in DC. In benches/pfd_tb.sp at tt the pump charge grew 1.2 times faster than the phase offset.

While stopped, each source sat in triode with its drain near the rail. On every turn-on its inner nodes had to discharge, and the Miller charge of 80 source fins pulled vbp down, which needs a few nanoseconds to recover through its diode.

We now steer the sources and never stop them. Each source feeds a pair of switches (upb and up, or dn and dnb), and the idle current goes to a dump node held near mid-supply by a pair of slvt diodes. The same pulse test then gave 50.0 uA flat over the pulse and an incremental charge of 0.999 times Icp. The off switches now see only the small voltage between the dump node and vctrl, so the leakage at ss fell from 28 nA to 0.1 nA.
