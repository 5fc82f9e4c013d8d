# PFD bench stopped on a timestep error

The PFD bench stopped with "timestep too small" near 19 ns and 21 ns at tt, naming the branch of a static source each time. Both times fell where a ref breakpoint and a div breakpoint lay 5 ps apart, and the current in the ideal source that held vctrl rang from step to step.

Ideal voltage sources sat directly on capacitive nodes (the code pins, en and vctrl), which trapezoidal integration makes ring, and a 2 ps step limit let that ringing meet the close breakpoints. We fed the static pins through 1k, put vctrl on 1 pF behind 100 ohm, moved the div falling edge 100 ps away from the ref falling edge and limited the step to 1 ps. The whole 46 ns run then completed at tt, ss and ff.
