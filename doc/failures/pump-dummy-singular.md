# Pump dummy switches made the operating point singular

With half-size dummy switches whose drain and source were both tied to vctrl, the PFD bench at tt logged "singular matrix" at an internal node of the dummy during gmin stepping, which voids the run. A dummy with both terminals on one supply rail did not do this, but a tie to any other node did.

Leaving the dummy drain open cured the warning but made the down-current sweep of benches/charge_pump_tb.sp fail gmin and source stepping, because the open drain had only leakage to define it. A 1k resistor from the open drain to vctrl cured both.

The dummies were later removed when the pump changed to steered sources (see pump-source-kick.md), whose dump switches take the complementary phases instead.
