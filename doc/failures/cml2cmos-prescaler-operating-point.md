# cml2cmos: operating point of the bench

Once clk_div was loaded with the real prescaler23, benches/cml2cmos_tb.sp failed at ff with every node at NaN and "Transient solution failed", while it ran at tt and ss. The prescaler alone, with clk tied to 0 or to vdd/2 and cal high, had no DC solution at ff below about -20 C and solved at 25 C. Raising gmin to 1e-8 did not help. A 1 GOhm shunt on every node (`.option rshunt`) did, which points at nodes left with almost no conductance by off devices at -40 C.

The 16-seed mismatch runs then failed on a few seeds, with "gmin stepping failed", "singular matrix" or "source stepping failed" in the log. Direct Newton never converges on this bench, because the diode-connected mirror and the balanced cross-coupled stages give a singular first step from zero volts, so every run depends on the fallback steps.

The bench now does four things. The prescaler has its own supply, which ramps from zero to vdd in 50 ps, so the operating point sees it unpowered while its gates still load clk_div. The shunt stays at 1 GOhm. Gmin stepping is off, so source stepping follows a failed Newton step. Nodesets put the mirror at vdd/2 and the two latches on one side. A check of the transient operating point alone over tt, ss and ff, nominal and seeds 0 to 47, both start modes, passed all 300 cases. Other sets of nodesets and shunts failed between 1 and 5 of the first 102. The prescaler's current is no longer part of the buffer's power, and the prescaler's own cold operating point is left to that block.
