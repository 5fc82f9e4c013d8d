# Buffer dummy stalled the loop run

The first closed-loop run at tt stopped near 3 ns with "timestep too small" on clk_out, and a ring and buffer deck stopped the same way on ibias. Both ran through with a 2 ps step limit but not with 4 ps, which made the whole loop about 1.6 times slower.

The dummy that balances the third-stage loads was a 16-fin inverter whose output carried only the 0.15 fF wire load. That node has a time constant of a few femtoseconds, and trap integration at a 4 ps step could not converge on it. We tied the dummy's drains to its sources, so it is a pure gate load of the same size. The ring and buffer deck then ran 20 ns, and the whole loop 40 ns, at a 4 ps step limit.
