.subckt pfd_lag vdd vss both_b lag lagb

* LAG NODE
* Rdly charges the lag node while both_b is low, and the keeper, held on by lagb, draws against it.
* Rkeep bounds the keeper's current to a share of Rdly's that does not move with rscale, so the
* keeper can stretch the delay but never hold it. An unbounded keeper outran Rdly at ff, -40 C
* and rscale 1.2, and the reset never came.
* The keeper is long for its gate-channel capacitance, which joins lagb to lag while it is on.
* That delay spreads less over the corners than the same capacitance on lagb alone.
Npdly lag both_b tap vdd pmos_slvt l=20n nfin=9 $ switch, small drop against Rdly
Rdly vdd tap {2.3k*rscale} $ charges the lag node, sets the overlap
Nndly lag both_b vss vss nmos_slvt l=20n nfin=3 $ empties the lag node within the idle time
Nnkeep lag lagb kd vss nmos_sram l=300n nfin=12 $ weakest flavour, length for the coupling to lag
Rkeep kd vss {1.5k*rscale} $ bounds the keeper to well under Rdly's current
Nplag lagb lag vdd vdd pmos_slvt l=20n nfin=6 $ senses the lag node, drives the keeper gate
Nnlag lagb lag vss vss nmos_slvt l=20n nfin=6 $ senses the lag node, drives the keeper gate

* WIRE LOAD
Cw_tap tap vss {cwire}
Cw_kd kd vss {cwire}
Cw_lag lag vss {cwire}
Cw_lagb lagb vss {cwire}
.ends pfd_lag

.subckt pfd vdd vss ref div rst up upb dn dnb

* REFERENCE FLOP
* The flop is TSPC with its data input tied high. Every dynamic node has a weak keeper,
* because a node left floating for a 2 ns half period can leak away at 125 C.
Npra1 ra1 reset vdd vdd pmos_rvt l=20n nfin=2 $ arms x while ref is low
Npra2 rx ref ra1 vdd pmos_rvt l=20n nfin=2 $ arms x while ref is low
Nnrxc rx reset vss vss nmos_rvt l=20n nfin=2 $ clears x, no fight since Npra1 is off
Nprxi rxb rx vdd vdd pmos_rvt l=20n nfin=1 $ staticizer sense, minimum
Nnrxi rxb rx vss vss nmos_rvt l=20n nfin=1 $ staticizer sense, minimum
Nprxk rx rxb vdd vdd pmos_rvt l=100n nfin=1 $ staticizer, weak against the clear
Nnrxk rx rxb vss vss nmos_rvt l=100n nfin=1 $ staticizer, weak against the arm
Nprpc ry ref vdd vdd pmos_rvt l=20n nfin=1 $ precharge, one half period to finish
Nnre1 ry rx re vss nmos_rvt l=20n nfin=3 $ evaluate, sets the clock-to-up delay
Nnre2 re ref vss vss nmos_rvt l=20n nfin=3 $ evaluate, sets the clock-to-up delay
Nprys ry resetb vdd vdd pmos_rvt l=20n nfin=3 $ reset, beats the evaluate stack until x falls
Npryk ry ro vdd vdd pmos_rvt l=100n nfin=1 $ keeper, holds y high while idle
Nnryk ry ro vss vss nmos_rvt l=100n nfin=1 $ keeper, holds y low while up is high
Npro ro ry vdd vdd pmos_rvt l=20n nfin=3 $ drives up high, matches Nnro1 and Nnro2
Nnro1 ro ref ro1 vss nmos_rvt l=20n nfin=3 $ clears up after reset while ref is high
Nnro2 ro1 ry vss vss nmos_rvt l=20n nfin=3 $ clears up after reset while ref is high
Nnroc ro reset vss vss nmos_rvt l=20n nfin=6 $ clears up, overpowers Npro before y is reset
Nprob rob ro vdd vdd pmos_rvt l=20n nfin=3 $ drives the output pair
Nnrob rob ro vss vss nmos_rvt l=20n nfin=3 $ drives the output pair
Nprok ro rob vdd vdd pmos_rvt l=100n nfin=1 $ staticizer, weak
Nnrok ro rob vss vss nmos_rvt l=100n nfin=1 $ staticizer, weak

* DIVIDER FLOP
Npda1 da1 reset vdd vdd pmos_rvt l=20n nfin=2 $ arms x while div is low
Npda2 dx div da1 vdd pmos_rvt l=20n nfin=2 $ arms x while div is low
Nndxc dx reset vss vss nmos_rvt l=20n nfin=2 $ clears x, no fight since Npda1 is off
Npdxi dxb dx vdd vdd pmos_rvt l=20n nfin=1 $ staticizer sense, minimum
Nndxi dxb dx vss vss nmos_rvt l=20n nfin=1 $ staticizer sense, minimum
Npdxk dx dxb vdd vdd pmos_rvt l=100n nfin=1 $ staticizer, weak against the clear
Nndxk dx dxb vss vss nmos_rvt l=100n nfin=1 $ staticizer, weak against the arm
Npdpc dy div vdd vdd pmos_rvt l=20n nfin=1 $ precharge, one half period to finish
Nnde1 dy dx de vss nmos_rvt l=20n nfin=3 $ evaluate, sets the clock-to-dn delay
Nnde2 de div vss vss nmos_rvt l=20n nfin=3 $ evaluate, sets the clock-to-dn delay
Npdys dy resetb vdd vdd pmos_rvt l=20n nfin=3 $ reset, beats the evaluate stack until x falls
Npdyk dy do vdd vdd pmos_rvt l=100n nfin=1 $ keeper, holds y high while idle
Nndyk dy do vss vss nmos_rvt l=100n nfin=1 $ keeper, holds y low while dn is high
Npdo do dy vdd vdd pmos_rvt l=20n nfin=3 $ drives dn high, matches Nndo1 and Nndo2
Nndo1 do div do1 vss nmos_rvt l=20n nfin=3 $ clears dn after reset while div is high
Nndo2 do1 dy vss vss nmos_rvt l=20n nfin=3 $ clears dn after reset while div is high
Nndoc do reset vss vss nmos_rvt l=20n nfin=6 $ clears dn, overpowers Npdo before y is reset
Npdob dob do vdd vdd pmos_rvt l=20n nfin=3 $ drives the output pair
Nndob dob do vss vss nmos_rvt l=20n nfin=3 $ drives the output pair
Npdok do dob vdd vdd pmos_rvt l=100n nfin=1 $ staticizer, weak
Nndok do dob vss vss nmos_rvt l=100n nfin=1 $ staticizer, weak

* RESET PATH
* The overlap of up and dn is the nand, the lag stage and the clear devices in turn. The lag
* stage makes up for the gates, which are 1.8 times slower at ss than at ff.
Npand1 both_b ro vdd vdd pmos_slvt l=20n nfin=1 $ nand, minimum load on ro
Npand2 both_b do vdd vdd pmos_slvt l=20n nfin=1 $ nand, minimum load on do
Nnand1 both_b ro nand vss nmos_slvt l=20n nfin=1 $ nand, two stacks in opposite order keep it symmetric
Nnand2 nand do vss vss nmos_slvt l=20n nfin=1 $ nand, one of two stacks in opposite order
Nnand3 both_b do nandx vss nmos_slvt l=20n nfin=1 $ nand, one of two stacks in opposite order
Nnand4 nandx ro vss vss nmos_slvt l=20n nfin=1 $ nand, one of two stacks in opposite order
Xlag vdd vss both_b lag lagb pfd_lag
Nprstb rstb rst vdd vdd pmos_rvt l=20n nfin=1 $ rst is static, minimum
Nnrstb rstb rst vss vss nmos_rvt l=20n nfin=1 $ rst is static, minimum
Npnr1 reset lagb vdd vdd pmos_slvt l=20n nfin=6 $ nand, drives the clear devices
Npnr2 reset rstb vdd vdd pmos_slvt l=20n nfin=6 $ nand, drives the clear devices
Nnnr1 reset lagb nrs vss nmos_slvt l=20n nfin=9 $ nand, two in series
Nnnr2 nrs rstb vss vss nmos_slvt l=20n nfin=9 $ nand, two in series
Nprst resetb reset vdd vdd pmos_slvt l=20n nfin=3 $ drives the y reset devices
Nnrst resetb reset vss vss nmos_slvt l=20n nfin=3 $ drives the y reset devices

* OUTPUTS
* The true output comes through an inverter and the complement through an always-on
* transmission gate, so both see one stage of delay after the staticized node. All four
* drive equal pump switches.
Npup up rob vdd vdd pmos_rvt l=20n nfin=3 $ drives a 10-fin pump switch
Nnup up rob vss vss nmos_rvt l=20n nfin=3 $ drives a 10-fin pump switch
Nnupb upb vdd rob vss nmos_rvt l=20n nfin=1 $ pass, sized to the inverter delay
Npupb upb vss rob vdd pmos_rvt l=20n nfin=1 $ pass, sized to the inverter delay
Npdn dn dob vdd vdd pmos_rvt l=20n nfin=3 $ drives a 10-fin pump switch
Nndn dn dob vss vss nmos_rvt l=20n nfin=3 $ drives a 10-fin pump switch
Nndnb dnb vdd dob vss nmos_rvt l=20n nfin=1 $ pass, sized to the inverter delay
Npdnb dnb vss dob vdd pmos_rvt l=20n nfin=1 $ pass, sized to the inverter delay

* WIRE LOAD
Cw_ra1 ra1 vss {cwire}
Cw_rx rx vss {cwire}
Cw_rxb rxb vss {cwire}
Cw_ry ry vss {cwire}
Cw_re re vss {cwire}
Cw_ro ro vss {cwire}
Cw_ro1 ro1 vss {cwire}
Cw_rob rob vss {cwire}
Cw_da1 da1 vss {cwire}
Cw_dx dx vss {cwire}
Cw_dxb dxb vss {cwire}
Cw_dy dy vss {cwire}
Cw_de de vss {cwire}
Cw_do do vss {cwire}
Cw_do1 do1 vss {cwire}
Cw_dob dob vss {cwire}
Cw_both_b both_b vss {cwire}
Cw_nand nand vss {cwire}
Cw_nandx nandx vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_nrs nrs vss {cwire}
Cw_resetb resetb vss {cwire}
Cw_reset reset vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}

.ends pfd
