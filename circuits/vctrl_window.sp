.subckt vctrl_window vdd vss en vctrl above below low_fraction=0.31 high_fraction=0.67

* ENABLE
Nei enb en vss vss nmos_rvt l=20n nfin=1 $ minimum, en is static
Nep enb en vdd vdd pmos_rvt l=20n nfin=1 $ minimum, en is static

* THRESHOLD STRING
* 3.6 MOhm in all, about 0.2 uA at tt. The taps drive gates alone, so the ratio sets them.
Nhs shead enb vdd vdd pmos_rvt l=20n nfin=4 $ about 10 kOhm, under 1 mV at the taps
Rs1 shead high {3.6meg*(1-high_fraction)*rscale} $ vdd to v_hi
Rs2 high low {3.6meg*(high_fraction-low_fraction)*rscale} $ v_hi to v_lo
Rs3 low vss {3.6meg*low_fraction*rscale} $ v_lo to ground
Cs_high high vss {20f*cscale} $ holds the tap against the pair's drain swing, 15 ns with the string
Cs_low low vss {20f*cscale} $ holds the tap against the pair's drain swing, 15 ns with the string

* BIAS
* Every current below is a multiple of the unit set by Rb, near 50 nA at tt. The mirrors are long
* to cut their leakage at ss and 125 C, where 16 short RVT fins leak 4 nA with the gate at 0.
Nbs bhead enb vdd vdd pmos_rvt l=20n nfin=1 $ switch, its drop is small against 0.5 V on Rb
Rb bhead nbias {10meg*rscale} $ unit current (vdd - Vgs)/Rb
Nbd nbias nbias vss vss nmos_rvt l=100n nfin=4 $ unit diode
Nbo nbias enb vss vss nmos_rvt l=20n nfin=1 $ shuts every NMOS source when disabled
Npn pbias nbias vss vss nmos_rvt l=100n nfin=4 $ one unit into the PMOS diode
Npd pbias pbias vdd vdd pmos_rvt l=100n nfin=4 $ unit diode for the PMOS sources
Npo pbias en vdd vdd pmos_rvt l=20n nfin=1 $ shuts every PMOS source when disabled

* ABOVE, NMOS PAIR
* The pair reaches v_hi (0.45 to 0.49 V) with 0.25 V or more left for its tail. Pair and mirror have
* 32 fins each, so the input offset has a sigma of 15 mV * sqrt(2/32 + 2/32) = 5.3 mV with the
* mirror's gm equal to the pair's in weak inversion. vctrl is on the diode side, so its drain
* barely moves and only its gate charge reaches the filter.
Nat tail_a nbias vss vss nmos_rvt l=100n nfin=8 $ two units
Nav diode_a vctrl tail_a vss nmos_rvt l=40n nfin=32 $ vctrl side, for the offset sigma
Nar first_a high tail_a vss nmos_rvt l=40n nfin=32 $ matched to Nav
Nam1 diode_a diode_a vdd vdd pmos_rvt l=40n nfin=32 $ for the offset sigma
Nam2 first_a diode_a vdd vdd pmos_rvt l=40n nfin=32 $ matched to Nam1
Nag second_a first_a vdd vdd pmos_rvt l=40n nfin=32 $ density of Nam2 at one unit, so it trips at balance
Nal second_a nbias vss vss nmos_rvt l=100n nfin=4 $ one unit

* ABOVE OUTPUT, NOR WITH ENB
Naop1 above_stack enb vdd vdd pmos_rvt l=20n nfin=2 $ series pull-up, doubled
Naop2 above second_a above_stack vdd pmos_rvt l=20n nfin=2 $ series pull-up, doubled
Naon1 above second_a vss vss nmos_rvt l=20n nfin=1 $ minimum
Naon2 above enb vss vss nmos_rvt l=20n nfin=1 $ holds above low when disabled

* BELOW, PMOS PAIR
* The pair reaches v_lo (0.21 to 0.23 V), where an NMOS pair would have no tail left. Sizes
* and offset as for the NMOS pair.
Nbt tail_b pbias vdd vdd pmos_rvt l=100n nfin=8 $ two units
Nbv diode_b vctrl tail_b vdd pmos_rvt l=40n nfin=32 $ vctrl side, for the offset sigma
Nbr first_b low tail_b vdd pmos_rvt l=40n nfin=32 $ matched to Nbv
Nbm1 diode_b diode_b vss vss nmos_rvt l=40n nfin=32 $ for the offset sigma
Nbm2 first_b diode_b vss vss nmos_rvt l=40n nfin=32 $ matched to Nbm1
Nbg second_b first_b vss vss nmos_rvt l=40n nfin=32 $ density of Nbm2 at one unit, so it trips at balance
Nbl second_b pbias vdd vdd pmos_rvt l=100n nfin=4 $ one unit

Nbh third_b second_b vdd vdd pmos_rvt l=40n nfin=4 $ third stage, turns the sense for a single output gate
Nbk third_b nbias vss vss nmos_rvt l=100n nfin=4 $ one unit

* BELOW OUTPUT, NOR WITH ENB
* A third stage rather than an inverter after a NAND: that inverter's tiny input node stopped
* the transient with a NaN at the output edge, while a gate driven from a biased stage ran.
Nbop1 below_stack enb vdd vdd pmos_rvt l=20n nfin=2 $ series pull-up, doubled
Nbop2 below third_b below_stack vdd pmos_rvt l=20n nfin=2 $ series pull-up, doubled
Nbon1 below third_b vss vss nmos_rvt l=20n nfin=1 $ minimum
Nbon2 below enb vss vss nmos_rvt l=20n nfin=1 $ holds below low when disabled

* WIRE LOAD
Cw_enb enb vss {cwire}
Cw_shead shead vss {cwire}
Cw_high high vss {cwire}
Cw_low low vss {cwire}
Cw_bhead bhead vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_tail_a tail_a vss {cwire}
Cw_diode_a diode_a vss {cwire}
Cw_first_a first_a vss {cwire}
Cw_second_a second_a vss {cwire}
Cw_above_stack above_stack vss {cwire}
Cw_tail_b tail_b vss {cwire}
Cw_diode_b diode_b vss {cwire}
Cw_first_b first_b vss {cwire}
Cw_second_b second_b vss {cwire}
Cw_third_b third_b vss {cwire}
Cw_below_stack below_stack vss {cwire}
.ends vctrl_window
