# Operating point and power-up failures at ff

At ff (-40 C) two benches stopped before or early in the transient (bias_gen_tb and loop_filter_tb, ff, schematic).

- The bias bench, which starts with vdd at 0, failed gmin and source stepping in its operating point.
- The filter bench, once it carried the real charge pump, failed its operating point with "timestep too small" on the hold node.
- With the real output buffer as the ibias load, the bias bench then stopped 10.5 ns into a 20 ns supply ramp with "timestep too small" on vdd. The same deck with a diode in place of the buffer ran through.

With every supply at 0 V, or with the pump's cascode loops at a cold corner, the operating point has no well-defined solution for the solver to start from. The ramp failure is numerical and follows the buffer at a fast supply edge.

Both benches now start the transient from zero (uic), as a power-up does. The bias bench ramps vdd over 50 ns and the filter bench over 20 ns. The filter bench raises hold 60 ns after the start, once the bias currents are up.

A related case remains. With the pump's enable tied to the generator's enable, the bias bench stopped with "timestep too small" at the instant both were switched off at ff. The bench keeps the pump enabled, because cp_en and bias_en are separate controls.
