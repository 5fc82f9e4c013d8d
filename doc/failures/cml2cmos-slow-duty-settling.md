# cml2cmos: slow duty settling after the ring starts

The first cut of the buffer used 200 kOhm feedback resistors, 20 fF coupling capacitors and 3 kOhm pair loads. In benches/cml2cmos_tb.sp at tt and 5 GHz, with the input held at one side for 0.2 ns before it toggles, the first period of clk_out was 88% high and the duty was still 51.5% after 4 ns. At 10 GHz the last two 16-period windows still differed by 0.6 points after 6 ns.

The cause is the start from a static input. When the pair starts to switch, each drain moves by half the pair swing, and the coupling node has to walk back to the slicer threshold through the feedback resistor while the slicer output is saturated. The recovery time grows with the pair swing and with the product of feedback resistance and coupling capacitance. The small-signal corner was only 0.47 GHz at tt, because the slicer gain multiplies the feedback conductance.

We now use 100 kOhm, 40 fF and 1.5 kOhm loads (0.15 V of pair swing). An .ac run of the buffer alone, not kept as a bench, puts the high-pass corner at 0.34 GHz at tt, 0.23 GHz at ss and 0.52 GHz at ff. With the final sizes the bench at 5 GHz settles to within 5 points of 50% in 1.45 ns at tt and 1.97 ns at ss.
