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

.subckt droop_det_long vdd vss in out

* The long tap is an RC delay with slvt inverters, because its bounds follow the ring and the
* loop rather than the tile's logic. An rvt inverter chain spreads about three times from ff to
* ss drooped and does not fit between them. The two RC sections switch on opposite edges, so a
* shift of the inverters' threshold lengthens one and shortens the other. Each section is reset
* through a device while ref is low, because at ss an RC left to settle over half a period
* still carried 1% of vdd into the next edge and shortened the tap by 15 ps after the first cycle.

* BUFFER
Np0 a0 in vdd vdd pmos_slvt l=20n nfin=1 $ minimum, light load on ref
Nn0 a0 in vss vss nmos_slvt l=20n nfin=1 $ minimum, light load on ref
Np1 a a0 vdd vdd pmos_slvt l=20n nfin=4 $ well under R1, so R1 sets the edge
Nn1 a a0 vss vss nmos_slvt l=20n nfin=4 $ well under R1, so R1 sets the edge

* FIRST RC
R1 a r1 {31.5k*rscale} $ half the tap, which sits midway between its bounds at ff and ss
C1 r1 vss {10f*cscale} $ swamps the gate load of the next stage
Np2 b r1 vdd vdd pmos_slvt l=20n nfin=3 $ slvt, little delay of its own on a slow edge
Nn2 b r1 vss vss nmos_slvt l=20n nfin=3 $ slvt, little delay of its own on a slow edge
Nr1 r1 a0 vss vss nmos_rvt l=20n nfin=1 $ resets r1 while ref is low, rvt for low leakage at 125 C

* SECOND RC
R2 b r2 {31.5k*rscale} $ half the tap, which sits midway between its bounds at ff and ss
C2 r2 vss {10f*cscale} $ swamps the gate load of the next stage
Np3 c r2 vdd vdd pmos_slvt l=20n nfin=3 $ slvt, little delay of its own on a slow edge
Nn3 c r2 vss vss nmos_slvt l=20n nfin=3 $ slvt, little delay of its own on a slow edge
Nr2 r2 a vdd vdd pmos_rvt l=20n nfin=1 $ resets r2 while ref is low, rvt for low leakage at 125 C

* SHARPENER
* The flop needs a sharp clock. Clocked straight from the slow stage, it read UP up to 130 ps
* before the clock's midpoint at tt, and UP pulled the clock through the flop's gates.
Np4 d c vdd vdd pmos_slvt l=20n nfin=2 $ small gate on the slow stage
Nn4 d c vss vss nmos_slvt l=20n nfin=2 $ small gate on the slow stage
Np5 out d vdd vdd pmos_slvt l=20n nfin=3 $ drives the flop's clock
Nn5 out d vss vss nmos_slvt l=20n nfin=3 $ drives the flop's clock

* WIRE LOAD
Cw_a0 a0 vss {cwire}
Cw_a a vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_b b vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_c c vss {cwire}
Cw_d d vss {cwire}
Cw_out out vss {cwire}
.ends droop_det_long

.subckt droop_det_flop vdd vss clk d q

* The flop is TSPC with d from up. Every dynamic node has a weak keeper, because a node left
* floating for a reference period can leak away at 125 C.
Npa1 a1 d vdd vdd pmos_rvt l=20n nfin=2 $ arms x through the keeper at ff and -40 C
Npa2 x clk a1 vdd pmos_rvt l=20n nfin=2 $ arms x through the keeper at ff and -40 C
Nnx x d vss vss nmos_rvt l=20n nfin=1 $ minimum, light load on up
Npxi xb x vdd vdd pmos_rvt l=20n nfin=1 $ staticizer sense, minimum
Nnxi xb x vss vss nmos_rvt l=20n nfin=1 $ staticizer sense, minimum
Npxk x xb vdd vdd pmos_rvt l=100n nfin=1 $ staticizer, weak against up
Nnxk x xb vss vss nmos_rvt l=100n nfin=1 $ staticizer, weak against the arm
Npyc y clk vdd vdd pmos_rvt l=20n nfin=1 $ precharge, half a period to finish
Nny1 y x e vss nmos_rvt l=20n nfin=2 $ evaluate, beats the output stack to keep q low
Nny2 e clk vss vss nmos_rvt l=20n nfin=2 $ evaluate, beats the output stack to keep q low
Npyi yb y vdd vdd pmos_rvt l=20n nfin=1 $ staticizer sense, minimum
Nnyi yb y vss vss nmos_rvt l=20n nfin=1 $ staticizer sense, minimum
Npyk y yb vdd vdd pmos_rvt l=100n nfin=1 $ staticizer, weak against the evaluate stack
Nnyk y yb vss vss nmos_rvt l=100n nfin=1 $ staticizer, weak against the precharge
Npo qb y vdd vdd pmos_rvt l=20n nfin=1 $ output stage, minimum
Nno1 qb y o1 vss nmos_rvt l=20n nfin=1 $ output stage, weaker than the evaluate stack
Nno2 o1 clk vss vss nmos_rvt l=20n nfin=1 $ output stage, weaker than the evaluate stack
Npl q qb vdd vdd pmos_rvt l=20n nfin=2 $ drives a flop input of the logic
Nnl q qb vss vss nmos_rvt l=20n nfin=2 $ drives a flop input of the logic
Nplk qb q vdd vdd pmos_rvt l=100n nfin=1 $ staticizer, holds qb while clk is low
Nnlk qb q vss vss nmos_rvt l=100n nfin=1 $ staticizer, holds qb while clk is low

* WIRE LOAD
Cw_a1 a1 vss {cwire}
Cw_x x vss {cwire}
Cw_xb xb vss {cwire}
Cw_y y vss {cwire}
Cw_e e vss {cwire}
Cw_yb yb vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_qb qb vss {cwire}
.ends droop_det_flop

.subckt droop_det vdd vss ref up late late_long

* DELAY CHAIN
Xd1 vdd vss ref d1 droop_det_delay
Xd2 vdd vss d1 d2 droop_det_delay
Xd3 vdd vss d2 d3 droop_det_delay
Xd4 vdd vss d3 d4 droop_det_delay
Xd5 vdd vss d4 d5 droop_det_delay
Xd6 vdd vss d5 d6 droop_det_delay
Xd7 vdd vss d6 d7 droop_det_delay
Xd8 vdd vss d7 clk droop_det_delay

* LONG TAP
Xlong vdd vss ref clk_long droop_det_long

* SAMPLING FLOPS
Xlate vdd vss clk up late droop_det_flop
Xlate_long vdd vss clk_long up late_long droop_det_flop

* WIRE LOAD
Cw_late late vss {cwire}
Cw_late_long late_long vss {cwire}
.ends droop_det
