# Ring tuning curve changes shape at the crossings

The ring bench at the crossings of the ranges gave a worst local gain against the chord of 196% with ss transistors and fast passives (0.665 V, 125 °C, rscale 0.8, cscale 0.9) and 41% with ff transistors and slow passives (0.735 V, -40 °C, rscale 1.2, cscale 1.1), against 11 to 19% at tt, ss and ff. In the first case band 0 is flat below 0.1 V (4.03 to 4.07 GHz), rises most steeply between 0.21 and 0.29 V (about 11 GHz/V), peaks at 7.04 GHz near 0.54 V and falls by 14% to 6.09 GHz at vdd. In the second case every band is flat below 0.18 V and the relative gain at 5 GHz drops to 0.61/V, against 1.07/V at tt, so Kvco at 5 GHz spans 2.7 to 9.4 GHz/V over the crossings.

Each equalizer pair is capped by a series resistor that scales with rscale, while the pair's threshold follows the process. We expect that a crossing of the two moves the point where a pair stops being device-limited and so bends the curve, but this has not been analysed. Inside the control window every band of the fine sweeps still rises, the bands overlap by 48% or more and range_low and range_high hold.

No fix is made yet. The crossing figures are listed with the ring's gain linearity, which already misses its 10% budget at tt, ss and ff.
