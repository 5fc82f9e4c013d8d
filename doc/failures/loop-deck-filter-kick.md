# Loop deck's supply ramp kicked the filter once C1 returned partly to vdd

The loop deck starts from a 200 ps supply ramp with vctrl and the C1 node preset. With only C1 split between vss and vdd, the ramp carried the C1 node up while vctrl, on C2, stayed put, and R1 drew vctrl down. In a 12 ns slice at tt vctrl sat 8 mV under its 0.35 V preset at 0.3 ns and was still 0.8 mV under it at the release at 10 ns.

## Cause

Before the ramp the C1 node was preset lower by its share of vdd, but vctrl was not, so the two nodes were 0.35 V apart during the ramp, against the 3.6 ns of R1 and C2.

## Fix

- C2 is split in the same proportion as C1, so the ramp moves both nodes alike.
- The deck presets vctrl and the C1 node lower by their own shares of vdd (c2_kick and c1_kick), which bench loop computes from the filter's capacitors, in the same way as pbias is preset below vdd.
- In the same slice vctrl was 2 mV under the preset at 0.3 ns and within 0.02 mV of it at the release.
