# cml2cmos: duty measured below the ring's top rate

The buffer bench measured duty at fixed rates of 2.5, 5.0 and 10.3 GHz at every corner, with its mismatch seeds at 10.3 GHz. Band 0 at the top of the control window reaches 13.4 to 13.7 GHz at ff with 0.15 fF, so the top of the ff range was never measured. At ss, whose top rate is 6.0 GHz, the bench ran the buffer far above any rate the ring can deliver.

The bench now takes its top rate from the divider bench's ring probe at its own header (band 0 at the top of the window plus 5%, rounded up to 0.1 GHz) and runs the 2.5 GHz grid points below it, the top rate and 5.0 GHz. The 16 mismatch seeds run at the top rate. The rate is printed as buffer_top_ghz. No device was resized, because every corner holds with margin.

| Corner | Top rate | clk_out worst | clk_div worst | clk_out worst seed | clk_div worst seed |
|---|---|---|---|---|---|
| tt | 9.2 GHz | 49.37% | 50.15% | 48.88% | 48.64% |
| ss | 6.0 GHz | 49.18% | 50.08% | 48.65% | 48.73% |
| ff | 14.0 GHz | 49.60% | 50.24% | 51.42% | 48.28% |
| ff, rate set to 15.4 GHz | 15.4 GHz | 49.51% | 50.24% | 51.56% | 48.05% |

The last row allows for band 0 growing by 10%. These figures come from `measure.py blocks --only bench_buffer` at each corner, and from the module's measure with top_ghz=15.4 at ff. The divider bench with its top rate set to 15.4 GHz at ff also divided by 10 and 20 right, gave 19 cycles at N = 19 and held divide-by-2 at 18.5 GHz with cal high. Its prescaler passed every step up to 20 GHz, the end of the step list, in both modes.

With the clk_out pull-up at 8 fins, on a scratch copy, the clk_out duty departure was 10.6% at tt, 10.7% at ss and 10.5% at ff. The crossings with slow passives at ff (top rate 12.1 GHz) and fast passives at ss (7.0 GHz) gave 0.15% and 1.00% for clk_out.
