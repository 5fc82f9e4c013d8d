# Droop bench crashed Icarus before time zero

The first compile of the directed droop bench (benches/pll_ctrl_droop_tb.sv) ran into a segmentation fault in vvp (Icarus 13.0) before the first time step, with no message from the bench.

## Cause

A task with a queue argument, `input int counts[$]`, called with an assignment pattern (`'{...}`) as the argument. A four-line module with only such a task and call crashed the same way, so the fault is in the simulator, not in pll_ctrl.

## Fix

The bench assigns each case's count pattern to a queue of its own and the task reads that queue. All eight cases then ran.
