# Ring VCO: band 0 misses 5.0 GHz at ss with doubled wire loads

In `make wireload` on commit 5a36966 (ss, every wire load at 0.30 fF), band 0 reached 4.93 GHz at the top of the control window against 5.69 GHz at 0.15 fF, while band 31 at the bottom moved only from 0.655 to 0.651 GHz (bench loop's band table in each run). No band then holds 5.0 GHz, so range_high misses, the ring module of bench blocks stops in its band pick and bench loop's calibration of channel 10 fails.

Band 0's load is mostly fixed capacitance, and each output node carries 13 wire loads on the bottom nodes of the switched-off bank besides its own and those of the equalizer nodes, so doubling them slows band 0 by 13.5%. A lower fixed load on the ring would give band 0 the few percent it needs at ss, but it would also raise the top band at ff above the rates at which the buffer and divider are measured today. No fix was made. The miss stands in signoff/pending as wireload-range-high.
