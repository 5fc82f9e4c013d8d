# Coarse print step aborted the divider run

A trial of divider_tb at tt with 20 print points per ring cycle, made to shorten the run, stopped at 37 ps with "Timestep too small" on the bench buffer node clkb. ngspice still exited with code 0.

The `uic` start drives every inverter from 0 V at once, and the larger step gave the truncation control too little room in that first transient. At 50 points per ring cycle the same deck runs through.

We keep 50 points per ring cycle, which is also what the frequency measurements need, and the runner reads the log for the abort.
