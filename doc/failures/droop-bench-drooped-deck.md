# Bench droop stopped on the drooped ring deck at tt

In the `.ci/run` of commit 3c46107 bench droop stopped at tt with "measure edge_last out of interval" on its ring deck at the drooped supply, so rows droop_detect_margin and droop_tracking_ratio had no tt value.

## Cause

The staircase ring deck reads four cycles in the five periods after each point's settling, sized by the expected period that a probe gives. Bench droop sized its drooped deck by the probe at the corner's supply; the ring at 0.9 vdd with vctrl held runs about 20% slower, and the old deck's 20 cycles had hidden that.

## Fix

The drooped deck is sized by its own probe at the drooped supply: `ring_frequency` in scripts/bench_droop.py runs through `bench_ring.sweep`, which probes once for each header. Bench droop run alone at tt on the circuits of commit 3c46107 then gave a tracking ratio of 1.36 and a detector margin of 135 ps. The supply table had the same fault at ss, 0.665 V and -40 °C in the crossings, and is sized by a probe at each supply in the same way.
