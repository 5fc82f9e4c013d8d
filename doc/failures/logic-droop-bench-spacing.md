# Droops of the bench joined one chain

With the chain rule in place, two older cases of the directed droop bench missed. "event count saturates at 255" read DROOP_COUNT 3 after 254 droops, with three losses of lock, and "channel write during a droop" found the loop still recalibrating, so no freeze came.

## Cause

Both cases started a droop two to a dozen edges after the previous close, inside the quiet interval of 32 cycles. Those droops now joined one chain, which counted once and ran into the 1 µs limit. The spacing was an accident of the bench and not part of what the cases check.

## Fix

The saturation case waits 32 cycles after each close before its next droop, and the channel-write case waits 32 cycles before its freeze. Their checks are unchanged, and all eleven cases pass.
