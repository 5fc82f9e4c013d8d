.subckt prescaler23 vdd vss clk mc cal q

* MODE SELECT
Nmp_calb calb cal vdd vdd pmos_rvt l=20n nfin=1 $ static control, minimum size
Nmn_calb calb cal vss vss nmos_rvt l=20n nfin=1 $ static control, minimum size
Nmp_mode1 modeb mc vdd vdd pmos_rvt l=20n nfin=1 $ mc settles in two clk periods, minimum size
Nmp_mode2 modeb calb vdd vdd pmos_rvt l=20n nfin=1 $ static control, minimum size
Nmn_mode1 modeb mc mode_x vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled to match the pull-up
Nmn_mode2 mode_x calb vss vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled to match the pull-up

* FIRST FLOP, NEXT STATE NOR(Q1, Q2)
Nmp_a1x a1_x q1 vdd vdd pmos_rvt l=20n nfin=3 $ three-high stack, sized for the toggle loop
Nmp_a1y a1_y q2 a1_x vdd pmos_rvt l=20n nfin=3 $ three-high stack, sized for the toggle loop
Nmp_a1c a1 clk a1_y vdd pmos_rvt l=20n nfin=3 $ three-high stack, sized for the toggle loop
Nmn_a1q1 a1 q1 vss vss nmos_rvt l=20n nfin=1 $ single device pull-down, light load on q1
Nmn_a1q2 a1 q2 vss vss nmos_rvt l=20n nfin=1 $ single device pull-down, light load on q2
Nmp_b1 b1 clk vdd vdd pmos_rvt l=20n nfin=1 $ precharge has the whole low phase
Nmn_b1a b1 a1 b1_x vss nmos_rvt l=20n nfin=2 $ evaluation must finish before q1 moves
Nmn_b1c b1_x clk vss vss nmos_rvt l=20n nfin=2 $ evaluation must finish before q1 moves
Nmp_q1 q1 b1 vdd vdd pmos_rvt l=20n nfin=3 $ ratioed pull-up, three times the clocked pull-down
Nmn_q1 q1 clk vss vss nmos_rvt l=20n nfin=1 $ ratioed pull-down, loses to the pull-up

* SECOND FLOP, NEXT STATE Q1 AND MODE
Nmp_a2x a2_x modeb vdd vdd pmos_rvt l=20n nfin=3 $ three-high stack, matches the first flop
Nmp_a2y a2_y q a2_x vdd pmos_rvt l=20n nfin=3 $ three-high stack, matches the first flop
Nmp_a2c a2 clk a2_y vdd pmos_rvt l=20n nfin=3 $ three-high stack, matches the first flop
Nmn_a2m a2 modeb vss vss nmos_rvt l=20n nfin=1 $ single device pull-down
Nmn_a2q a2 q vss vss nmos_rvt l=20n nfin=1 $ single device pull-down
Nmp_b2 b2 clk vdd vdd pmos_rvt l=20n nfin=1 $ precharge has the whole low phase
Nmn_b2a b2 a2 b2_x vss nmos_rvt l=20n nfin=2 $ evaluation must finish before q2 moves
Nmn_b2c b2_x clk vss vss nmos_rvt l=20n nfin=2 $ evaluation must finish before q2 moves
Nmp_q2 q2 b2 vdd vdd pmos_rvt l=20n nfin=3 $ ratioed pull-up, three times the clocked pull-down
Nmn_q2 q2 clk vss vss nmos_rvt l=20n nfin=1 $ ratioed pull-down, loses to the pull-up

* OUTPUT
Nmp_q q q1 vdd vdd pmos_rvt l=20n nfin=3 $ drives the counter clock buffer and the cal counter
Nmn_q q q1 vss vss nmos_rvt l=20n nfin=3 $ drives the counter clock buffer and the cal counter

* WIRE LOAD
Cw_calb calb vss {cwire}
Cw_modeb modeb vss {cwire}
Cw_mode_x mode_x vss {cwire}
Cw_a1_x a1_x vss {cwire}
Cw_a1_y a1_y vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b1_x b1_x vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_a2_x a2_x vss {cwire}
Cw_a2_y a2_y vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b2_x b2_x vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q q vss {cwire}
.ends prescaler23
