# Replica amplifier held a built-in offset

With the vbp diode sized to take 3 uA of the 8 uA tail, benches/charge_pump_tb.sp at tt showed the replica node 16 mV above vctrl, and the up current rose to 51.8 uA at vctrl = 0.55 V while the down current stayed at 50.2 uA.

An unequal split of the tail needs a standing input difference, here about ln(5/3) times the slope factor times kT/q. We sized the diode to take exactly half the tail at balance. The replica node then sat within 0.1 mV of vctrl, and the up current at 0.55 V came to 50.4 uA.
