# Ring bench sized its runs from a table of corner names

The ring bench stopped at ff with the supply at 0.665 V and 125 °C with "measure edge_last out of interval". Its decks size every run in cycles of an expected period for band 0 and band 31, and those periods came from a table keyed by the corner's name. The ff entry gave 560 ps for band 31, so a run ends too early for a ring more than a fifth slower than that. At this crossing band 31 runs at 1.36 GHz at vctrl = 0, a period of 736 ps against the 672 ps the entry allows. A single run of band 31 at vctrl = 0 with the ff entry reproduces the abort.

The bench now probes band 0 and band 31 at vctrl = 0, the slow end of every band, in one short run sized for a ring twice as slow as any corner's, and sets the periods from that probe with a 5% margin. The probe costs about 12 s of CPU time and runs once per header and netlist. At tt it gives 6.51 GHz and 1.12 GHz, within 0.5% of a run at the old tt periods.
