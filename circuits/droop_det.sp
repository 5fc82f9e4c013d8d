.subckt droop_det_delay vdd vss in out

* TWO INVERTERS
Np1 mid in vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size, tracks the tile's logic
Nn1 mid in vss vss nmos_rvt l=20n nfin=3 $ INVx1 size, tracks the tile's logic
Np2 out mid vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size, tracks the tile's logic
Nn2 out mid vss vss nmos_rvt l=20n nfin=3 $ INVx1 size, tracks the tile's logic

* LOAD
Cl_mid mid vss {2.5f*cscale} $ sets t_late near 210 ps at ff, its margin over the lag in lock
Cl_out out vss {2.5f*cscale} $ sets t_late near 210 ps at ff, its margin over the lag in lock

* WIRE LOAD
Cw_mid mid vss {cwire}
Cw_out out vss {cwire}
.ends droop_det_delay

.subckt droop_det vdd vss ref up late

* DELAY CHAIN
Xd1 vdd vss ref d1 droop_det_delay
Xd2 vdd vss d1 d2 droop_det_delay
Xd3 vdd vss d2 d3 droop_det_delay
Xd4 vdd vss d3 d4 droop_det_delay
Xd5 vdd vss d4 d5 droop_det_delay
Xd6 vdd vss d5 d6 droop_det_delay
Xd7 vdd vss d6 d7 droop_det_delay
Xd8 vdd vss d7 clk droop_det_delay

* SAMPLING FLOP
* The flop is TSPC with up as its data. Every dynamic node has a weak keeper, because a node
* left floating for a reference period can leak away at 125 C.
Npa1 a1 up vdd vdd pmos_rvt l=20n nfin=2 $ arms x through the keeper at ff and -40 C
Npa2 x clk a1 vdd pmos_rvt l=20n nfin=2 $ arms x through the keeper at ff and -40 C
Nnx x up vss vss nmos_rvt l=20n nfin=1 $ minimum, light load on up
Npxi xb x vdd vdd pmos_rvt l=20n nfin=1 $ staticizer sense, minimum
Nnxi xb x vss vss nmos_rvt l=20n nfin=1 $ staticizer sense, minimum
Npxk x xb vdd vdd pmos_rvt l=100n nfin=1 $ staticizer, weak against up
Nnxk x xb vss vss nmos_rvt l=100n nfin=1 $ staticizer, weak against the arm
Npyc y clk vdd vdd pmos_rvt l=20n nfin=1 $ precharge, half a period to finish
Nny1 y x e vss nmos_rvt l=20n nfin=2 $ evaluate, beats the output stack to keep late low
Nny2 e clk vss vss nmos_rvt l=20n nfin=2 $ evaluate, beats the output stack to keep late low
Npyi yb y vdd vdd pmos_rvt l=20n nfin=1 $ staticizer sense, minimum
Nnyi yb y vss vss nmos_rvt l=20n nfin=1 $ staticizer sense, minimum
Npyk y yb vdd vdd pmos_rvt l=100n nfin=1 $ staticizer, weak against the evaluate stack
Nnyk y yb vss vss nmos_rvt l=100n nfin=1 $ staticizer, weak against the precharge
Npo lateb y vdd vdd pmos_rvt l=20n nfin=1 $ output stage, minimum
Nno1 lateb y o1 vss nmos_rvt l=20n nfin=1 $ output stage, weaker than the evaluate stack
Nno2 o1 clk vss vss nmos_rvt l=20n nfin=1 $ output stage, weaker than the evaluate stack
Npl late lateb vdd vdd pmos_rvt l=20n nfin=2 $ drives a flop input of the logic
Nnl late lateb vss vss nmos_rvt l=20n nfin=2 $ drives a flop input of the logic
Nplk lateb late vdd vdd pmos_rvt l=100n nfin=1 $ staticizer, holds lateb while clk is low
Nnlk lateb late vss vss nmos_rvt l=100n nfin=1 $ staticizer, holds lateb while clk is low

* WIRE LOAD
Cw_a1 a1 vss {cwire}
Cw_x x vss {cwire}
Cw_xb xb vss {cwire}
Cw_y y vss {cwire}
Cw_e e vss {cwire}
Cw_yb yb vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_lateb lateb vss {cwire}
Cw_late late vss {cwire}
.ends droop_det
