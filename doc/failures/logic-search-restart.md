# Band search kept the bits of the last calibration

In the first directed simulation of pll_ctrl, with a behavioural ring and counter in place of the model, channels 0 to 5 locked in turn, and every channel from 6 on ended in cal_fail on band 1. The trace of channel 6 showed trial bands 16, 24, 20, 18 and 17, all rejected, and then band 0.

The slowest band kept so far (band_kept) was cleared only by reset. A channel write started the search with the result of the previous channel, so the second trial was 16 + 8 instead of 8, and every later trial stayed too slow.

band_kept is now cleared where the search starts, at the end of the Hold step. The same simulation then locked every channel on the band nearest its target (25 for channel 0 down to 10 for channel 10 in that table).
