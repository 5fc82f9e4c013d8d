* One point of the ring deck for a run of it alone; scripts/bench_ring.py writes its own.
* Band 15's expected period, 500 ps, is longer than its period at tt at vctrl = 0.
.csparam vctrl_count=1
.csparam vctrl_0=0.35
.csparam period_15=500p
