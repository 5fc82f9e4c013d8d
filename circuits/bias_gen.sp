.subckt bias_gen vdd vss en iref ibias vset sel1 sel0

* ENABLE
Nei enb en vss vss nmos_rvt l=20n nfin=1 $ light load, slow edge is fine
Nep enb en vdd vdd pmos_rvt l=20n nfin=1 $ light load, slow edge is fine

* REFERENCE DIVIDER
Rd1 vdd vref {100k*rscale} $ vdd/2 at 3.5 uA, small against the 10 uA reference
Rd2 vref dfoot {100k*rscale} $ equal to Rd1
Nfd dfoot en vss vss nmos_rvt l=20n nfin=8 $ about 4 mV drop, so vref sits 0.5% high
Cd vref vss {0.2p*cscale} $ filters divider noise above 16 MHz, settles in 50 ns

* VREF/R LOOP
Nta tail pbias vdd vdd pmos_rvt l=40n nfin=2 $ half the reference current for the amplifier
Npa amp force tail vdd pmos_slvt l=20n nfin=4 $ low threshold leaves headroom at vdd/2 input
Npb pbias vref tail vdd pmos_slvt l=20n nfin=4 $ matched to Npa
Nma amp amp vss vss nmos_rvt l=40n nfin=2 $ mirror load, long for gain
Nmb pbias amp vss vss nmos_rvt l=40n nfin=2 $ matched to Nma
Nref force pbias vdd vdd pmos_rvt l=40n nfin=4 $ 10 uA at vdd/2 drain, same density as the outputs
Rref force vss {35k*rscale} $ Iref = vdd/2 over this resistor, tracks the filter resistor
Cc pbias vdd {0.5p*cscale} $ dominant pole of the loop

* START-UP
Nsu pbias kick vss vss nmos_rvt l=20n nfin=1 $ pulls pbias down only while kick is high
Nkp1 kickp enb vdd vdd pmos_rvt l=40n nfin=1 $ gated by enable
Nkp2 kick force kickp vdd pmos_rvt l=40n nfin=1 $ weak pull-up that weakens as force rises
Nkn kick force vss vss nmos_slvt l=20n nfin=2 $ far stronger than Nkp2 at vdd/2, so kick clears once the loop is up
Nkd kick enb vss vss nmos_rvt l=20n nfin=1 $ holds kick low when disabled
Npd pbias en vdd vdd pmos_rvt l=20n nfin=2 $ shuts every mirror when disabled

* CURRENT OUTPUTS
Nio iref pbias vdd vdd pmos_rvt l=40n nfin=4 $ equal to Nref, 10 uA
Nbo ibias pbias vdd vdd pmos_rvt l=40n nfin=40 $ ten times Nref, 100 uA

* TAP STRING
Rs1 shead high {500*rscale} $ 1.5 kOhm string, low enough to settle C1 in 32 ns
Rs2 high mid {250*rscale} $ 2vdd/3 to vdd/2
Rs3 mid low {250*rscale} $ vdd/2 to vdd/3
Rs4 low sfoot {500*rscale} $ vdd/3 to ground
Nfs sfoot en vss vss nmos_rvt l=20n nfin=512 $ about 11 ohm, rvt keeps the disabled string under 20 nA
Nhs shead enb vdd vdd pmos_rvt l=20n nfin=512 $ about 15 ohm, near Nfs so the middle tap stays within 1 mV of vdd/2

* TAP DECODE
Ns0n sel0b sel0 vss vss nmos_rvt l=20n nfin=1 $ minimum inverter
Ns0p sel0b sel0 vdd vdd pmos_rvt l=20n nfin=1 $ minimum inverter
Ns1n sel1b sel1 vss vss nmos_rvt l=20n nfin=1 $ minimum inverter
Ns1p sel1b sel1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum inverter
Nln1 pickl sel1 vss vss nmos_rvt l=20n nfin=1 $ NOR of sel1 and sel0
Nln2 pickl sel0 vss vss nmos_rvt l=20n nfin=1 $ NOR of sel1 and sel0
Nlp1 lstack sel1 vdd vdd pmos_rvt l=20n nfin=2 $ series pull-up, doubled
Nlp2 pickl sel0 lstack vdd pmos_rvt l=20n nfin=2 $ series pull-up, doubled
Nli pickln pickl vss vss nmos_rvt l=20n nfin=2 $ drives the low tap switch
Nlip pickln pickl vdd vdd pmos_rvt l=20n nfin=2 $ drives the low tap switch
Nhn1 pickh sel1b vss vss nmos_rvt l=20n nfin=1 $ NOR of sel1b and sel0
Nhn2 pickh sel0 vss vss nmos_rvt l=20n nfin=1 $ NOR of sel1b and sel0
Nhp1 hstack sel1b vdd vdd pmos_rvt l=20n nfin=2 $ series pull-up, doubled
Nhp2 pickh sel0 hstack vdd pmos_rvt l=20n nfin=2 $ series pull-up, doubled
Nhi pickhn pickh vss vss nmos_rvt l=20n nfin=2 $ drives the high tap switch
Nhip pickhn pickh vdd vdd pmos_rvt l=20n nfin=2 $ drives the high tap switch

* TAP SWITCHES
Nwln vset pickl low vss nmos_slvt l=20n nfin=128 $ about 60 ohm, in series with the string
Nwlp vset pickln low vdd pmos_slvt l=20n nfin=128 $ matched to the NMOS
Nwmn vset sel0 mid vss nmos_slvt l=20n nfin=128 $ about 60 ohm, in series with the string
Nwmp vset sel0b mid vdd pmos_slvt l=20n nfin=128 $ matched to the NMOS
Nwhn vset pickh high vss nmos_slvt l=20n nfin=128 $ about 85 ohm at the high tap at ss
Nwhp vset pickhn high vdd pmos_slvt l=20n nfin=128 $ matched to the NMOS

* WIRE LOAD
Cw_enb enb vss {cwire}
Cw_vref vref vss {cwire}
Cw_dfoot dfoot vss {cwire}
Cw_tail tail vss {cwire}
Cw_amp amp vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_force force vss {cwire}
Cw_kick kick vss {cwire}
Cw_kickp kickp vss {cwire}
Cw_iref iref vss {cwire}
Cw_ibias ibias vss {cwire}
Cw_shead shead vss {cwire}
Cw_high high vss {cwire}
Cw_mid mid vss {cwire}
Cw_low low vss {cwire}
Cw_sfoot sfoot vss {cwire}
Cw_sel0b sel0b vss {cwire}
Cw_sel1b sel1b vss {cwire}
Cw_pickl pickl vss {cwire}
Cw_pickln pickln vss {cwire}
Cw_lstack lstack vss {cwire}
Cw_pickh pickh vss {cwire}
Cw_pickhn pickhn vss {cwire}
Cw_hstack hstack vss {cwire}
Cw_vset vset vss {cwire}
.ends bias_gen
