# Ring VCO: uncapped equalizers pull the ring into its common mode

With a device cap on every pair the gain halved, so we left the upper pairs uncapped, so they are limited by vctrl alone up to vdd. Their current still follows the ring's devices, so the ratio of equalizer current to ring drive stays about the same at every corner. The runs were ring_vco_tb on band 0 over 17 vctrl points at tt, at ss with fast passives and at ff with slow passives.

With the slvt and lvt pairs behind PMOS caps of 100 nm and 120 nm and a bare one-fin rvt pair of 160 nm, band 0 rose to vdd at all three, with chord gains of 0.67/V, 0.65/V and 0.66/V. The match across the conditions showed the tracking, but the gain at 5 GHz would sit near 3.3 GHz/V, below the 4 GHz/V that the loop filter was fitted for, and the curve was flat between 0.4 and 0.5 V.

With the lvt pair also bare (one fin, 160 nm), the differential swing at vdd fell to 0.40 V at tt and 0.23 V with slow passives at ff, and band 0 fell from its peak near 0.62 V by 14%, 4% and 30%. Two uncapped pairs carry too much current at vdd and the ring loses its differential mode, as the first cell's bare slvt pair did.

Putting the 160 nm lvt pair behind a 60 nm PMOS cap brought back a rising curve at all three, with chord gains of 0.72/V, 0.76/V and 0.67/V. That is still below the gain we need, so the final cell raises the slvt cap and weakens the rvt pair.
