# Zero-phase charge was read before the dump node settled

With the complementary replica amplifier and follower in place, benches/charge_pump_tb.sp at ss and -40 C still gave 14 ps of zero-phase charge (0.70 fC at vdd - 0.2 V and 0.47 fC at vdd/2), against 0.8 to 3.7 ps at tt, ss and ff.

The traces showed the dump node 37 mV below vctrl at the vdd/2 pulse and 52 mV below it at the vdd - 0.2 V pulse. The deck stepped vctrl only 10 ns ahead of each pulse, and at ss and -40 C the follower slews at about 3 mV/ns into its 2.2 pF, with a settling time constant near 10 ns. At each switch-over the pup and ndn nodes moved by that difference, and about 16 fF of them turned it into charge on vctrl.

In the loop vctrl moves slowly and the dump node follows it, so the deck was at fault. Each step of vctrl now comes 40 ns ahead of its pulse, and the transient runs to 127 ns. The zero-phase charge at ss and -40 C fell to 4.3 ps, and at tt to 0.8 ps.
