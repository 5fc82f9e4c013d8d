* One point of the ring deck for a run of it alone; scripts/bench_ring.py writes its own.
.csparam vctrl_count=1
.csparam vctrl_0=0.35
