# Bias bench stalled on its buffer load at disable

At ff with slow passives (0.735 V, -40 C, rscale 1.2, cscale 1.1), benches/bias_gen_tb.sp stopped at 521 ns with "timestep too small" at node vdd, 0.94 ns after en fell. The bias generator itself shut down cleanly: iref and ibias were falling smoothly and pbias was rising.

The stall was in the output buffer that loaded ibias. Both of its inputs sat on one bias, so when its tail current fell, the step in the load common mode reached both slicers alike. Both slicer outputs fell together, the cross-coupled second and third stages lost their state, and the latch came to rest at its balanced point. Trap integration then rang on clk_out and the third stage from step to step until the step collapsed. Gear integration, which we tried as a check, stopped at 28 ns in the supply ramp.

The deck was at fault, not the bias generator. Ibias sees only the buffer's tail diode and the gate of its tail device, so the bench now loads ibias with exactly those two devices, as the loop filter bench already did. The bench then ran through at ff with slow passives, with 8.85 uA of iref and 88.3 uA of ibias.
