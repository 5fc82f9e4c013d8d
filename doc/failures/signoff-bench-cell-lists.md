# Droop work failed its first CI run on the benches' cell lists

The `.ci/run` of commit 93c7726 ended its spec check with 16 of 39 items passed. Bench loop stopped in its first free-running run with "unknown subckt: xcore.xdet ... droop_det", bench blocks stopped in the supply table's detector deck with the same error, and bench droop stopped in model_params with "netlist holds no loop_filter". Every run of the same benches outside sign-off had passed.

## Cause

Sign-off hands each bench the netlists of the cells in its own `cell` list and no others, while `scripts/spicerun.py` run by hand builds every leaf cell. pll_core.sp now places droop_det, bench blocks runs the detector deck, and bench droop reads the filter's capacitors, but the lists of benches loop and blocks did not name droop_det and that of bench droop did not name loop_filter.

## Fix

Benches loop, blocks and droop list every leaf cell, droop_det included. `signoff sim signoff/pll.toml droop --corner ff` then gave the same figures as the run by hand (margin 33.04 ps, tracking ratio 1.469).
