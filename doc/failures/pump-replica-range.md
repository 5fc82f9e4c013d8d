# Replica loop ran out of range under mismatch

In the mismatch run at tt, seed 14 gave an up current of 37 uA at vctrl = 0.20 V against 52 uA down, so the worst up-down mismatch over the window reached 29% and the static phase error 15.8 ps. The replica node had fallen to 0.07 V while vctrl was 0.20 V.

The diode that sets vbp was a single fin, and in that seed its threshold sat 40 mV away from the pmos sources. The loop then needed more current in that diode than the whole 2 uA tail, so it saturated. Moving the six switches from lvt to slvt, which we tried first, left the figure unchanged.

We raised the tail to 8 uA and made the diode wide enough to take half of it at balance, so the loop covers a 2x offset. Seed 14 then gave 5.7% at tt.
