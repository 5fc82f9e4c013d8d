# cml2cmos: no operating point at ff with the prescaler as load

Once clk_div was loaded with the real prescaler23, benches/cml2cmos_tb.sp failed at ff with every node at NaN and "Transient solution failed". The same bench ran at tt and ss. The prescaler alone, with clk tied to 0 or to vdd/2 and cal high, had no DC solution at ff below about -20 C, while it solved at 25 C. Neither gmin up to 1e-8 nor nodesets on the buffer latch or on the prescaler flops helped.

A 1 GOhm shunt from every node to ground (`.option rshunt=1e9`) gives the operating point at once. It moves no bias in the buffer by more than 0.1 mV, and the tt figures agree with the run without it to 0.01 points of duty. The option stays in the bench with a comment, and the prescaler's cold operating point is a matter for that block.
