# Logic bench behind the model's ring grid

The CI run of commit 779fce1 stopped in the logic bench: Icarus could not bind `RING_POINTS` in `pll_ctrl_tb`. The model's ring curve had moved from a fixed seven points to a grid whose length is read from the parameter file (`ring_points`, at most `RING_MAX`), and the bench's saved copy of the table still used the old constant. Because the logic bench failed without a fault, the fault check could not count the lock-drift fault as caught.

The saved tables are now sized by `RING_MAX` and walked over `ring_points`.

Run on parameter files of the re-centred ring (bench blocks at tt, ss and ff on 2026-12-23), the bench then showed two cases whose stimulus had been fitted to the old ring:

- "slow band table" scaled the table by 0.5, which still left band 0 above 5.0 GHz at the high tap, so calibration did not fail.
- At ss, "frequency jump" scaled the ring by 1.3, which the locked band could still absorb at low vctrl, so lock was not lost.

The logic was right in both cases, and the stimulus missed its condition. The band-table cases now scale from the table's own ends (band 0 ends 10% under 5.0 GHz at the high tap, band 31 ends 10% over 2.5 GHz at the low tap). The jump is the larger of 1.3 and what puts the target 10% beyond the locked band at vctrl = 0. With these changes `scripts/logic_bench.py` gives failures = 0 on the committed tt file and on all three new files. The planted lock-drift fault still gives failures = 2.
