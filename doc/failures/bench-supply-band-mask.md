# Ring deck selected bands 0 to 17 for a mask of bands 16 to 18

The first bench blocks run at ff stopped in the supply table: the ring deck, given band_mask = 458752 for bands 16, 17 and 18, printed 90 points for bands 0 to 17, and bench_ring.assemble refused the first point that was not asked for.

## Cause

ngspice reads the parameter 458752 through .csparam as 458752 - 6e-11. The deck decodes bit k as floor(mask / 2^k) - 2 floor(mask / 2^(k+1)), so every low bit reads 1 and bit 16 reads 0. Masks of one bit read exactly (all 32 were checked), and so did the masks of bands 8 to 10 (1792) and 2 to 4 (28) at tt and ss.

## Fix

scripts/bench_supply.py gives each band a deck of its own with a mask of one bit, which costs no more points. The tables at tt and ss are the same either way, since each point is its own transient. The ring bench's own grids use masks of 16 bits, which read right at every corner so far, and were not changed.
