.subckt cal_counter_flop vdd vss ck d q qn
Nmp_dx dx d vdd vdd pmos_rvt l=20n nfin=2 $ two-high stack against one pull-down
Nmp_a a ck dx vdd pmos_rvt l=20n nfin=2 $ two-high stack against one pull-down
Nmn_a a d vss vss nmos_rvt l=20n nfin=1 $ single pull-down
Nmp_b b ck vdd vdd pmos_rvt l=20n nfin=1 $ precharge has the whole low phase
Nmn_b b a bx vss nmos_rvt l=20n nfin=2 $ fast discharge keeps the qn dip short
Nmn_bc bx ck vss vss nmos_rvt l=20n nfin=2 $ fast discharge keeps the qn dip short
Nmp_qn qn b vdd vdd pmos_rvt l=20n nfin=1 $ drives the enable gate and the output inverter
Nmn_qn qn b qnx vss nmos_rvt l=20n nfin=1 $ two-high stack, slow on purpose to limit the dip
Nmn_qnc qnx ck vss vss nmos_rvt l=20n nfin=1 $ two-high stack, slow on purpose to limit the dip
Nmp_q q qn vdd vdd pmos_rvt l=20n nfin=2 $ drives the next bit and the cnt0 output
Nmn_q q qn vss vss nmos_rvt l=20n nfin=2 $ drives the next bit and the cnt0 output

* WIRE LOAD
Cw_dx dx vss {cwire}
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_bx bx vss {cwire}
Cw_qnx qnx vss {cwire}
.ends cal_counter_flop

.subckt cal_counter_toggle vdd vss cin clr clrn q

* LOCAL CLOCK, RISING WHEN THE LOWER BIT FALLS
Nmp_ck ck cin vdd vdd pmos_rvt l=20n nfin=1 $ local phase, short overlap with cin
Nmn_ck ck cin vss vss nmos_rvt l=20n nfin=1 $ local phase, short overlap with cin

* MASTER, OPEN WHILE CK IS LOW
Nmn_tm m cin s vss nmos_rvt l=20n nfin=1 $ minimum transmission gate
Nmp_tm m ck s vdd pmos_rvt l=20n nfin=1 $ minimum transmission gate
Nmp_mbm mb m vdd vdd pmos_rvt l=20n nfin=1 $ minimum NAND, clear forces mb high
Nmp_mbc mb clrn vdd vdd pmos_rvt l=20n nfin=1 $ minimum NAND, clear forces mb high
Nmn_mbm mb m mb_x vss nmos_rvt l=20n nfin=1 $ minimum NAND, clear forces mb high
Nmn_mbc mb_x clrn vss vss nmos_rvt l=20n nfin=1 $ minimum NAND, clear forces mb high
Nmp_mk mkp mb vdd vdd pmos_rvt l=40n nfin=1 $ keeper, overdriven by the input gate
Nmp_mkc m cin mkp vdd pmos_rvt l=40n nfin=1 $ keeper, overdriven by the input gate
Nmn_mkc m ck mkn vss nmos_rvt l=40n nfin=1 $ keeper, overdriven by the input gate
Nmn_mk mkn mb vss vss nmos_rvt l=40n nfin=1 $ keeper, overdriven by the input gate

* SLAVE, OPEN WHILE CK IS HIGH
Nmn_ts s ck mb vss nmos_rvt l=20n nfin=1 $ minimum transmission gate
Nmp_ts s cin mb vdd pmos_rvt l=20n nfin=1 $ minimum transmission gate
Nmp_qs q_x s vdd vdd pmos_rvt l=20n nfin=2 $ NOR drives the next bit and the cnt output
Nmp_qc q clr q_x vdd pmos_rvt l=20n nfin=2 $ NOR drives the next bit and the cnt output
Nmn_qs q s vss vss nmos_rvt l=20n nfin=1 $ NOR drives the next bit and the cnt output
Nmn_qc q clr vss vss nmos_rvt l=20n nfin=1 $ NOR drives the next bit and the cnt output
Nmp_sk skp q vdd vdd pmos_rvt l=40n nfin=1 $ keeper, overdriven by the slave gate
Nmp_skc s ck skp vdd pmos_rvt l=40n nfin=1 $ keeper, overdriven by the slave gate
Nmn_skc s cin skn vss nmos_rvt l=40n nfin=1 $ keeper, overdriven by the slave gate
Nmn_sk skn q vss vss nmos_rvt l=40n nfin=1 $ keeper, overdriven by the slave gate

* WIRE LOAD
Cw_ck ck vss {cwire}
Cw_m m vss {cwire}
Cw_mb mb vss {cwire}
Cw_mb_x mb_x vss {cwire}
Cw_mkp mkp vss {cwire}
Cw_mkn mkn vss {cwire}
Cw_s s vss {cwire}
Cw_q_x q_x vss {cwire}
Cw_skp skp vss {cwire}
Cw_skn skn vss {cwire}
.ends cal_counter_toggle

.subckt cal_counter vdd vss clk en clr cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0

* CONTROLS
Nmp_enb enb en vdd vdd pmos_rvt l=20n nfin=1 $ enable settles over many prescaler cycles
Nmn_enb enb en vss vss nmos_rvt l=20n nfin=1 $ enable settles over many prescaler cycles
Nmp_clrn clrn clr vdd vdd pmos_rvt l=20n nfin=2 $ fans out to nine NAND gates
Nmn_clrn clrn clr vss vss nmos_rvt l=20n nfin=2 $ fans out to nine NAND gates

* FIRST BIT, HOLDS UNLESS ENABLED, CLEARS ON THE NEXT CLOCK
* Bit 0 is a TSPC flop that clears and holds only while clk runs, so clr must span at least one
* prescaler cycle with the ring on. The ripple bits are static and clear at once.
Nmn_d0c d0 clr vss vss nmos_rvt l=20n nfin=1 $ parallel branch, minimum size
Nmn_d0e d0 en d0_x vss nmos_rvt l=20n nfin=1 $ two-high stack, minimum size
Nmn_d0q d0_x cnt0 vss vss nmos_rvt l=20n nfin=1 $ two-high stack, minimum size
Nmn_d0h d0 enb d0_y vss nmos_rvt l=20n nfin=1 $ two-high stack, minimum size
Nmn_d0n d0_y q0n vss vss nmos_rvt l=20n nfin=1 $ two-high stack, minimum size
Nmp_d0c d0_z clr vdd vdd pmos_rvt l=20n nfin=2 $ three-high stack, doubled
Nmp_d0e d0_w en d0_z vdd pmos_rvt l=20n nfin=2 $ three-high stack, doubled
Nmp_d0q d0_w cnt0 d0_z vdd pmos_rvt l=20n nfin=2 $ three-high stack, doubled
Nmp_d0h d0 enb d0_w vdd pmos_rvt l=20n nfin=2 $ three-high stack, doubled
Nmp_d0n d0 q0n d0_w vdd pmos_rvt l=20n nfin=2 $ three-high stack, doubled
Xbit0 vdd vss clk d0 cnt0 q0n cal_counter_flop

* RIPPLE BITS
Xbit1 vdd vss cnt0 clr clrn cnt1 cal_counter_toggle
Xbit2 vdd vss cnt1 clr clrn cnt2 cal_counter_toggle
Xbit3 vdd vss cnt2 clr clrn cnt3 cal_counter_toggle
Xbit4 vdd vss cnt3 clr clrn cnt4 cal_counter_toggle
Xbit5 vdd vss cnt4 clr clrn cnt5 cal_counter_toggle
Xbit6 vdd vss cnt5 clr clrn cnt6 cal_counter_toggle
Xbit7 vdd vss cnt6 clr clrn cnt7 cal_counter_toggle
Xbit8 vdd vss cnt7 clr clrn cnt8 cal_counter_toggle
Xbit9 vdd vss cnt8 clr clrn cnt9 cal_counter_toggle

* WIRE LOAD
Cw_enb enb vss {cwire}
Cw_clrn clrn vss {cwire}
Cw_d0 d0 vss {cwire}
Cw_d0_x d0_x vss {cwire}
Cw_d0_y d0_y vss {cwire}
Cw_d0_z d0_z vss {cwire}
Cw_d0_w d0_w vss {cwire}
Cw_q0n q0n vss {cwire}
Cw_cnt0 cnt0 vss {cwire}
Cw_cnt1 cnt1 vss {cwire}
Cw_cnt2 cnt2 vss {cwire}
Cw_cnt3 cnt3 vss {cwire}
Cw_cnt4 cnt4 vss {cwire}
Cw_cnt5 cnt5 vss {cwire}
Cw_cnt6 cnt6 vss {cwire}
Cw_cnt7 cnt7 vss {cwire}
Cw_cnt8 cnt8 vss {cwire}
Cw_cnt9 cnt9 vss {cwire}
.ends cal_counter
