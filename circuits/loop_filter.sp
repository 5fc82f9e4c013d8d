.subckt loop_filter vdd vss vctrl vset hold

* FILTER
* An eighth of C1 and of C2 returns to vdd, so a vctrl held through a droop falls by an eighth of
* the droop. The ring with PMOS-limited equalizers alone slows 1.02 (ss) to 1.38 (ff) times as
* much as the tile's logic; the held vctrl's share puts the ratio near the middle of 1.0 to 1.5
* at both ends (design note on the filter's droop share). The loop sees each pair as one
* capacitor.
R1 vctrl zero {5.36k*rscale} $ 10 MHz crossover at Icp = 50 uA for the measured 4.9 GHz/V
C1 zero vss {11.9p*cscale} $ with C1s, 13.6 pF for a zero near 2.2 MHz, a quarter of the crossover
C1s zero vdd {1.7p*cscale} $ an eighth of C1's 13.6 pF, the held vctrl's share of a droop
C2 vctrl vss {0.595p*cscale} $ with C2s, C1/20 for a ripple pole near 46 MHz
C2s vctrl vdd {0.085p*cscale} $ an eighth of C2, so the supply moves both nodes alike

* HOLD CONTROL
Nhi holdb hold vss vss nmos_rvt l=20n nfin=2 $ drives the switch gates in well under 1 ns
Nhp holdb hold vdd vdd pmos_rvt l=20n nfin=4 $ 2x pull-up for equal edges

* HOLD SWITCHES
Nzn zero hold vset vss nmos_lvt l=20n nfin=384 $ about 35 ohm at mid-rail at ss for the 13.6 pF C1, lvt leaks 4 nA at 125 C
Nzp zero holdb vset vdd pmos_lvt l=20n nfin=384 $ matched to the NMOS so their channel charge cancels at release
Ncn vctrl hold vset vss nmos_lvt l=20n nfin=4 $ C2 only, the C1 switch settles vctrl through R1
Ncp vctrl holdb vset vdd pmos_lvt l=20n nfin=4 $ matched to the NMOS

* WIRE LOAD
Cw_vctrl vctrl vss {cwire}
Cw_zero zero vss {cwire}
Cw_holdb holdb vss {cwire}
.ends loop_filter
