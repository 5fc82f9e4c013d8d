# cml2cmos: clk_out duty at the slow corner

With a 12-fin clk_out driver behind a 4-fin third stage, benches/cml2cmos_tb.sp gave a clk_out duty of 46.7% at ss and 10 GHz, while clk_div stayed at 50.3%. The error appeared only on the heavily loaded output, so it came from the driver itself. Its rise into 10 fF was slower than its fall at 125 C, and that difference is a large share of a 100 ps period.

We raised the driver to 20 fins, the third stage to 6 fins and its cross-coupled pair to 3 fins. The dummy load on the other third-stage net grew to 16 fins so that both nets still see 20 fins of gate. The same bench then gave 49.1% at ss and 10 GHz.
