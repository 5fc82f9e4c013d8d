# Ring noise deck crawled through its operating points at ff

The first ff run of the ring's noise bench (band 17, vctrl 0.403 V, -40 °C) needed eight minutes of CPU for its first frozen point, against 2.8 s at tt. Its log opened with "DC solution failed" and NaN on vctrl, en, the band bits and the nodes inside the stages. Every one of the deck's 20 analyses (the operating point, the capacitance probe and 18 .noise runs) solves the operating point again, and in each of them dynamic gmin, true gmin and source stepping all failed. The runner voids a log with "DC solution failed", so the point could not pass, but it took eight minutes to fail.

We did not trace which node leaves the matrix singular. At tt and ss every operating point also needed gmin stepping, but it finished within the 2.8 s that a whole point took.

The deck now sets rshunt to 1 GOhm, as the buffer bench does for -40 °C. The same ff point then ran in 1.9 s with no stepping, and the whole ff bench, 32 frozen points included, took 174 s of CPU. Some points still pass through a dynamic gmin stepping, which completes at once. With the shunt a tt point gave the same supply current and node capacitance to five digits and spectra within 0.01% of the run without it.
