# Chain of freezes with no loss of lock

The chain case of the directed droop bench missed on the logic of commit 167e398. With counts of 39 against 40 at N = 10 and late raised three edges after every close, the loop froze 26 times in 600 cycles and locked never cleared, so the output stayed 2% slow with locked set.

## Cause

Every freeze cleared the 1 µs count. A count within one of 4N accepts a ring 2.5% off at N = 10, so each freeze of the chain closed long before its own limit, and the next freeze started the count again.

## Fix

A freeze within 32 cycles of a close joins the chain of that close. The count then runs on from the first freeze of the chain, through the gaps as well, and stops at the limit, so the chain ends in the same loss of lock as a single long droop. The chain is one event in DROOP_COUNT. On the logic of commit 0a296dc locked clears 250 edges after the first freeze, after 11 freezes, and one recalibration follows.
