# Tap string offset from its enable switch

The first tap string had a single 64-fin RVT NMOS footer for the enable. At tt the taps read 0.261, 0.370 and 0.480 V against 0.233, 0.350 and 0.466 V (bias_gen_tb, tt, schematic), and the gap between the outer taps was 5.9% short.

The footer carried the whole 0.44 mA of the string at about 94 ohm, which lifted every tap. An ASAP7 fin has several kilohms of on-resistance even at full gate drive.

We now switch the string at both ends, with a 512-fin NMOS footer and a 512-fin PMOS header of about 11 and 15 ohm. The middle tap sits within 1 mV of vdd/2 and the outer-tap gap is 1.8% short at tt.
