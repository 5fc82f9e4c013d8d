# Loop run stalled at ff during ring start

In a CI run at ff, the second free-running run of the core (pump off, vctrl at the corrected preset) stopped at 2.28 ns with "timestep too small" on clk_out. The same deck at tt and ss, and the first free-running run at ff, ran through. At the stall the buffer's outputs were static and the ring was still starting, and clk_out rang by about 10 µV from step to step.

With the dummy fixed, a 4 ps step limit serves in most runs, but the buffer's regenerative stages can still stall trap while the ring starts. Which run stalls depends on the preset to a fraction of a millivolt. We keep 4 ps and run a deck again at 2 ps when it aborts on a timestep. The limit that served is kept for every later run of that corner, so the lock run repeats the free-running run's history up to the divider's release. Bench loop prints the limit as step_limit_ps.
