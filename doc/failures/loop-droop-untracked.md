# Loop without droop tracking lost lock in a droop

The transistor droop run at tt was made a second time with droop_en clear, so that the loop stayed closed through the same droop (10% in 5 ns, 100 ns low, 20 ns back). It is the droop_en clear run of `scripts/measure.py loop --corner tt --droop only` on the tree of commit 968093a, and it stopped 18 reference edges after the supply was back.

The ring fell to 4.26 GHz as the supply reached 0.63 V, and the loop drove vctrl up from 0.32 V. After seven reference cycles vctrl was at 0.48 V with the output still at 4.83 GHz. From there vctrl swung between 0.45 V and the 0.63 V rail, single output periods reached 853 ps, the mean output fell to 2.9 to 3.4 GHz in most reference cycles, and the divider slipped cycles against the reference. While the supply came back the output averaged 5.75 GHz over a reference cycle, and the shortest period, 157 ps, was 21.4% below the locked one. At the end of the run the loop had not relocked, and the output was 2.2 to 2.5% low.

## Cause

No run has isolated it. The loop needs vctrl near the top of the supply to hold 5.0 GHz at 0.63 V, and there the ring's curve flattens and can fold back (design note on the ring's tuning curve folding back above the window), so the gain the loop sees falls or changes sign. The buffer's output at that bias and supply was not looked at.

## Fix

None in the design. This is the case that droop tracking exists for: with droop_en set the same droop froze the loop on the third edge after the onset, closed 89 ns after the supply was back and kept every period within 0.60% of the locked one. On the logic that stops the pump half a period ahead of the freeze (commit 93c7726) the same pair of runs gave 0.53% with droop_en set, and with it clear periods 21.4% short and an output 24529 ppm off at the end. The datasheet records the later pair.
