# Droop limit read before the bench had seen it

On the first full run of the directed droop bench, the two cases that run into the 1 µs limit missed with "locked cleared -448 edges after the freeze".

## Cause

The bench's edge monitor, which stores the reference edge on which locked falls, and the case that reads it both sampled 0.1 ns after the reference edge. The case read the stored edge before the monitor had written it, so it took a stale value. A trace of the same run showed locked falling on edge F+250, as designed.

## Fix

The monitor samples 0.05 ns after the edge, ahead of the cases. All eight cases pass.
