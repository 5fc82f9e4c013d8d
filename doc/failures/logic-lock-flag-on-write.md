# Lock flag one cycle late after a channel write

In the logic bench around the model at tt, the change from channel 0 to channel 3 counted one close and no calibration. The lock flag stayed high for one reference cycle after the write that opened the loop, so the bench took the stale flag as the lock of the new channel and began counting a cycle late.

The lock detector was reset by cp_en, which falls on the write edge, so the detector only saw it one edge later. For that cycle STATUS read locked while the loop was already open.

The detector now also takes the restart (a valid channel write, or a loss of lock with relock enabled) and clears on the same edge as the sequencer. The bench checks that locked, cp_en and hold have all changed 0.1 of a cycle after the write edge, and every case passed after the fix.
