# Flow stopped under a parallel make

The `.ci/run` of commit 02a3d6a ended SIGNOFF FAIL on the three flow rows and on the fault `flow_route_iterations`, which then failed without its patch too. `make check` had started to run the tests beside sign-off with `make -j2`, and the flow script calls the OpenROAD flow's own make. That make inherited MAKEFLAGS with the caller's job count and job server, ran the flow's stages side by side, and stopped at floorplan with "No rule to make target ... 2_1_floorplan.sdc", which an earlier stage writes.

## Fix

`flow/run_flow.py` drops MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES from the environment of the flow's make, so the stages run in order whatever make calls the script. A test checks that the flow's make gets none of them. Run from a `make -j2` on commit 02a3d6a with the fix, the flow gave setup slack 0.3045 ns, hold slack 0.0235 ns, no route violation and 2348 cells, as in the CI run of commit 108e65f.
