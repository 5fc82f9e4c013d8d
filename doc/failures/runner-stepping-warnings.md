# Runner voided runs that had converged

The pump bench's seeded mismatch runs stopped at tt (seed 5) and ss (seed 2), and the
divider's and buffer's benches had to switch gmin stepping off to get through. The runner
treated ngspice's "gmin stepping failed" and "singular matrix" warnings as fatal, but ngspice
prints them on its way to an operating point that source stepping then finds.

The runner now voids a run only on the lines that ngspice prints when it gives up (no
operating point, a timestep abort, an aborted simulation, an error line, a failed measure).
The pump bench then passed all 16 seeds at tt, ss and ff.
