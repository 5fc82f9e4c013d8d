# cml2cmos: duty spread under threshold mismatch

With 2-fin slicers and a 2-fin second stage, a 16-seed mismatch run of benches/cml2cmos_tb.sp at tt and 10.3 GHz (delvtrand drawn with sigma 15 mV over the square root of each device's fin count, seeds 0 to 15) gave 54.7% on clk_out and 45.0% on clk_div for seed 3. The nominal buffer was at 49.4% and 50.4%.

A 10 mV offset on any one 2-fin slicer or second-stage device moved the duty by about 0.6 points, against 0.1 points or less for the input pair and the mirror. The pair's offset is blocked by the coupling capacitors and the slicer settles at its own threshold, but the slicer output has a slow edge at 10 GHz, and a threshold difference between the slicer and the second stage shifts its two edges in opposite directions.

We raised the slicers and the second stage to 6 fins, the second-stage cross-coupled pair to 3 fins, the third stage to 12 fins and its cross-coupled pair to 6 fins. The buffer still draws about 0.2 mW at 5 GHz. The measurement now runs the same 16 seeds at 10.3 GHz at every corner and prints the worst duty of each output.

| Corner | Worst clk_out | Worst clk_div |
|---|---|---|
| tt | 48.7% | 48.6% |
| ss | 47.6% | 47.9% |
| ff | 51.1% | 48.8% |

These come from the mismatch runs of scripts/bench_buffer.py (benches/cml2cmos_tb.sp, schematic, 10.3 GHz, balanced start).
