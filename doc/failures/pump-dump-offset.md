# Fixed dump voltage left a charge offset at zero phase error

With the dump node held at about 0.33 V by a diode pair, the PFD bench at tt gave a net pump charge equal to 5.6 ps of Icp at zero phase offset, and its slope against the offset was 0.87 of Icp.

Each switch-over moved the drain node of a source between the dump voltage and vctrl plus the switch drop, and the charge on that node went to vctrl at turn-on but to the dump node at turn-off. The up side moved 60 mV and the down side 20 mV at vctrl = 0.35 V, and the difference would grow toward either end of the control window.

We replaced the diode pair with a follower that holds the dump node at vctrl, with 2 pF to take the charge of one-sided pulses. The same bench at tt then gave an offset of 1.5 ps and a slope of 1.05, and the pulse test in benches/charge_pump_tb.sp gave at most 2.2 ps of zero-phase charge over the window at tt.
