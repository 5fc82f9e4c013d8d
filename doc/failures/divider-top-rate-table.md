# Divider top rate came from a table of corner names

The divider bench took the top input rate, the ring's fastest point with a margin, from a table keyed by the corner's name (9.5, 7.5 and 14.0 GHz at tt, ss and ff). It stopped at any other header, and the rate did not follow the ring when supply, temperature or passives moved away from the named corner. At ff with the supply at 0.665 V and 125 °C band 0 reaches only 9.78 GHz at the top of the control window, while the table would have run the divider at 14.0 GHz.

The bench now measures band 0 at the top of the window in one short ring run at the same header and takes the top rate as that frequency plus 5%, rounded up to 0.1 GHz. The rate is printed as div_top_ghz.
