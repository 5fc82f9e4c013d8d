.subckt divider_flop vdd vss ck d q qn
Nmp_dx dx d vdd vdd pmos_rvt l=20n nfin=2 $ two-high stack against one pull-down
Nmp_a a ck dx vdd pmos_rvt l=20n nfin=2 $ two-high stack against one pull-down
Nmn_a a d vss vss nmos_rvt l=20n nfin=1 $ single pull-down
Nmp_b b ck vdd vdd pmos_rvt l=20n nfin=1 $ precharge has the whole low phase
Nmn_b b a bx vss nmos_rvt l=20n nfin=2 $ fast discharge keeps the qn dip short
Nmn_bc bx ck vss vss nmos_rvt l=20n nfin=2 $ fast discharge keeps the qn dip short
Nmp_qn qn b vdd vdd pmos_rvt l=20n nfin=1 $ drives logic inputs and the output inverter
Nmn_qn qn b qnx vss nmos_rvt l=20n nfin=1 $ two-high stack, slow on purpose to limit the dip
Nmn_qnc qnx ck vss vss nmos_rvt l=20n nfin=1 $ two-high stack, slow on purpose to limit the dip
Nmp_q q qn vdd vdd pmos_rvt l=20n nfin=1 $ static output for the next-state logic
Nmn_q q qn vss vss nmos_rvt l=20n nfin=1 $ static output for the next-state logic

* WIRE LOAD
Cw_dx dx vss {cwire}
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_bx bx vss {cwire}
Cw_qnx qnx vss {cwire}
.ends divider_flop

.subckt divider_output_flop vdd vss ck ckb d q

* MASTER, OPEN WHILE CK IS LOW
Nmn_tm m ckb d vss nmos_rvt l=20n nfin=1 $ minimum transmission gate
Nmp_tm m ck d vdd pmos_rvt l=20n nfin=1 $ minimum transmission gate
Nmp_mb mb m vdd vdd pmos_rvt l=20n nfin=1 $ drives the slave gate only
Nmn_mb mb m vss vss nmos_rvt l=20n nfin=1 $ drives the slave gate only
Nmp_mk mkp mb vdd vdd pmos_rvt l=40n nfin=1 $ keeper, overdriven by the input gate
Nmp_mkc m ckb mkp vdd pmos_rvt l=40n nfin=1 $ keeper, overdriven by the input gate
Nmn_mkc m ck mkn vss nmos_rvt l=40n nfin=1 $ keeper, overdriven by the input gate
Nmn_mk mkn mb vss vss nmos_rvt l=40n nfin=1 $ keeper, overdriven by the input gate

* SLAVE, OPEN WHILE CK IS HIGH
Nmn_ts s ck mb vss nmos_rvt l=20n nfin=1 $ minimum transmission gate
Nmp_ts s ckb mb vdd pmos_rvt l=20n nfin=1 $ minimum transmission gate
Nmp_sb sb s vdd vdd pmos_rvt l=20n nfin=1 $ keeper driver only
Nmn_sb sb s vss vss nmos_rvt l=20n nfin=1 $ keeper driver only
Nmp_sk skp sb vdd vdd pmos_rvt l=40n nfin=1 $ keeper, overdriven by the slave gate
Nmp_skc s ck skp vdd pmos_rvt l=40n nfin=1 $ keeper, overdriven by the slave gate
Nmn_skc s ckb skn vss nmos_rvt l=40n nfin=1 $ keeper, overdriven by the slave gate
Nmn_sk skn sb vss vss nmos_rvt l=40n nfin=1 $ keeper, overdriven by the slave gate

* OUTPUT
Nmp_q q s vdd vdd pmos_rvt l=20n nfin=3 $ sharp edge into the PFD clock and the hold gate
Nmn_q q s vss vss nmos_rvt l=20n nfin=3 $ sharp edge into the PFD clock and the hold gate

* WIRE LOAD
Cw_m m vss {cwire}
Cw_mb mb vss {cwire}
Cw_mkp mkp vss {cwire}
Cw_mkn mkn vss {cwire}
Cw_s s vss {cwire}
Cw_sb sb vss {cwire}
Cw_skp skp vss {cwire}
Cw_skn skn vss {cwire}
.ends divider_output_flop

.subckt divider vdd vss clk rst p3 p2 p1 p0 s div_clk mc

* CLOCK BUFFER
Nmp_ckb ckb clk vdd vdd pmos_rvt l=20n nfin=2 $ light load on the prescaler output
Nmn_ckb ckb clk vss vss nmos_rvt l=20n nfin=2 $ light load on the prescaler output
Nmp_ck ck ckb vdd vdd pmos_rvt l=20n nfin=6 $ fans out to seven flop clocks
Nmn_ck ck ckb vss vss nmos_rvt l=20n nfin=6 $ fans out to seven flop clocks

* SETTINGS
Nmp_p0n p0n p0 vdd vdd pmos_rvt l=20n nfin=1 $ static setting, minimum size
Nmn_p0n p0n p0 vss vss nmos_rvt l=20n nfin=1 $ static setting, minimum size
Nmp_p1n p1n p1 vdd vdd pmos_rvt l=20n nfin=1 $ static setting, minimum size
Nmn_p1n p1n p1 vss vss nmos_rvt l=20n nfin=1 $ static setting, minimum size
Nmp_p2n p2n p2 vdd vdd pmos_rvt l=20n nfin=1 $ static setting, minimum size
Nmn_p2n p2n p2 vss vss nmos_rvt l=20n nfin=1 $ static setting, minimum size
Nmp_p3n p3n p3 vdd vdd pmos_rvt l=20n nfin=1 $ static setting, minimum size
Nmn_p3n p3n p3 vss vss nmos_rvt l=20n nfin=1 $ static setting, minimum size
Nmp_sn sn s vdd vdd pmos_rvt l=20n nfin=1 $ static setting, minimum size
Nmn_sn sn s vss vss nmos_rvt l=20n nfin=1 $ static setting, minimum size

* FLOPS
* rst falls at any phase of clk, so it is retimed by one flop before it reaches the counter.
Xsync vdd vss ck rst r rn divider_flop
Xcount0 vdd vss ck next0 c0 c0n divider_flop
Xcount1 vdd vss ck next1 c1 c1n divider_flop
Xcount2 vdd vss ck next2 c2 c2n divider_flop
Xcount3 vdd vss ck next3 c3 c3n divider_flop
Xmc vdd vss ck mc_d mc mcn divider_flop
Xdiv vdd vss ck ckb div_d div_clk divider_output_flop

* TERMINAL COUNT AND LOAD
Nmp_tc3 tcn c3n vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_tc2 tcn c2n vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_tc1 tcn c1n vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_tc0 tcn c0 vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_tc3 tcn c3n tc_x vss nmos_rvt l=20n nfin=2 $ four-high stack, doubled
Nmn_tc2 tc_x c2n tc_y vss nmos_rvt l=20n nfin=2 $ four-high stack, doubled
Nmn_tc1 tc_y c1n tc_z vss nmos_rvt l=20n nfin=2 $ four-high stack, doubled
Nmn_tc0 tc_z c0 vss vss nmos_rvt l=20n nfin=2 $ four-high stack, doubled
Nmp_ldr load rn vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_ldt load tcn vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_ldr load rn ld_x vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_ldt ld_x tcn vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_ldn loadn load vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_ldn loadn load vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size

* MODULUS CONTROL, ONE PRESCALER CYCLE OF THREE AFTER EACH LOAD
Nmp_mcs mc_x sn vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_mcl mc_d loadn mc_x vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_mcs mc_d sn vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_mcl mc_d loadn vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size

* DECREMENT
Nmn_xor1a dec1n c1 xor1_x vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_xor1b xor1_x c0 vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_xor1c dec1n c1n xor1_y vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_xor1d xor1_y c0n vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_xor1a xor1_z c1 vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_xor1b xor1_z c0 vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_xor1c dec1n c1n xor1_z vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_xor1d dec1n c0n xor1_z vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_d2a dec2n c2 d2_x vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_d2b d2_x c1 vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_d2c d2_x c0 vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_d2d dec2n c2n d2_y vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_d2e d2_y c1n d2_w vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_d2f d2_w c0n vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_d2d d2_z c2n vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_d2e d2_z c1n vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_d2f d2_z c0n vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_d2a dec2n c2 d2_z vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_d2b d2_v c1 d2_z vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_d2c dec2n c0 d2_v vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_d3a dec3n c3 d3_x vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_d3b d3_x c2 vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_d3c d3_x c1 vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_d3d d3_x c0 vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_d3e dec3n c3n d3_y vss nmos_rvt l=20n nfin=2 $ four-high stack, doubled
Nmn_d3f d3_y c2n d3_w vss nmos_rvt l=20n nfin=2 $ four-high stack, doubled
Nmn_d3g d3_w c1n d3_u vss nmos_rvt l=20n nfin=2 $ four-high stack, doubled
Nmn_d3h d3_u c0n vss vss nmos_rvt l=20n nfin=2 $ four-high stack, doubled
Nmp_d3e d3_z c3n vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_d3f d3_z c2n vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_d3g d3_z c1n vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_d3h d3_z c0n vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_d3a dec3n c3 d3_z vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_d3b d3_v c2 d3_z vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_d3c d3_t c1 d3_v vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_d3d dec3n c0 d3_t vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size

* LOAD OR DECREMENT
Nmn_mux0a next0 load mux0_x vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_mux0b mux0_x p0n vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_mux0c next0 loadn mux0_y vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_mux0d mux0_y c0 vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_mux0a mux0_z load vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_mux0b mux0_z p0n vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_mux0c next0 loadn mux0_z vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_mux0d next0 c0 mux0_z vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_mux1a next1 load mux1_x vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_mux1b mux1_x p1n vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_mux1c next1 loadn mux1_y vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_mux1d mux1_y dec1n vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_mux1a mux1_z load vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_mux1b mux1_z p1n vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_mux1c next1 loadn mux1_z vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_mux1d next1 dec1n mux1_z vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_mux2a next2 load mux2_x vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_mux2b mux2_x p2n vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_mux2c next2 loadn mux2_y vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_mux2d mux2_y dec2n vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_mux2a mux2_z load vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_mux2b mux2_z p2n vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_mux2c next2 loadn mux2_z vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_mux2d next2 dec2n mux2_z vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_mux3a next3 load mux3_x vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_mux3b mux3_x p3n vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_mux3c next3 loadn mux3_y vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_mux3d mux3_y dec3n vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_mux3a mux3_z load vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_mux3b mux3_z p3n vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_mux3c next3 loadn mux3_z vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_mux3d next3 dec3n mux3_z vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size

* OUTPUT HIGH FROM COUNT 1 THROUGH ABOUT HALF THE CYCLE
* div_clk rises as the count enters 1, one edge ahead of the reload, which makes up for the
* retiming flop, so the first edge after rst falls comes on the P-th clk edge.
Nmn_lo3 low2n c3n lo_x vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_lo2 lo_x c2n lo_y vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_lo1 lo_y c1n vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_lo0 lo_y c0n vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_lo3 low2n c3n vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_lo2 low2n c2n vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_lo1 lo_z c1n vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_lo0 low2n c0n lo_z vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_hdv holdn div_clk hd_x vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_hd3 hd_x c3 vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_hdp hd_x p3n hd_y vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_hd2 hd_y c2 hd_w vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_hd1 hd_w c1 vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_hdv holdn div_clk vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_hd3 hd_z c3 vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_hdp holdn p3n hd_z vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_hd2 holdn c2 hd_z vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_hd1 holdn c1 hd_z vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_dvr div_d r vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_dvl div_d low2n dv_x vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmn_dvh dv_x holdn vss vss nmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_dvr dv_z r vdd vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_dvl div_d low2n dv_z vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size
Nmp_dvh div_d holdn dv_z vdd pmos_rvt l=20n nfin=1 $ one clk period to settle, minimum size

* WIRE LOAD
Cw_ckb ckb vss {cwire}
Cw_ck ck vss {cwire}
Cw_p3n p3n vss {cwire}
Cw_p2n p2n vss {cwire}
Cw_p1n p1n vss {cwire}
Cw_p0n p0n vss {cwire}
Cw_sn sn vss {cwire}
Cw_r r vss {cwire}
Cw_rn rn vss {cwire}
Cw_c0 c0 vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_c0n c0n vss {cwire}
Cw_c1n c1n vss {cwire}
Cw_c2n c2n vss {cwire}
Cw_c3n c3n vss {cwire}
Cw_next0 next0 vss {cwire}
Cw_next1 next1 vss {cwire}
Cw_next2 next2 vss {cwire}
Cw_next3 next3 vss {cwire}
Cw_mc mc vss {cwire}
Cw_mcn mcn vss {cwire}
Cw_mc_d mc_d vss {cwire}
Cw_mc_x mc_x vss {cwire}
Cw_div_d div_d vss {cwire}
Cw_div_clk div_clk vss {cwire}
Cw_tcn tcn vss {cwire}
Cw_tc_x tc_x vss {cwire}
Cw_tc_y tc_y vss {cwire}
Cw_tc_z tc_z vss {cwire}
Cw_load load vss {cwire}
Cw_ld_x ld_x vss {cwire}
Cw_loadn loadn vss {cwire}
Cw_dec1n dec1n vss {cwire}
Cw_dec2n dec2n vss {cwire}
Cw_dec3n dec3n vss {cwire}
Cw_low2n low2n vss {cwire}
Cw_holdn holdn vss {cwire}
Cw_xor1_x xor1_x vss {cwire}
Cw_xor1_y xor1_y vss {cwire}
Cw_xor1_z xor1_z vss {cwire}
Cw_d2_x d2_x vss {cwire}
Cw_d2_y d2_y vss {cwire}
Cw_d2_w d2_w vss {cwire}
Cw_d2_z d2_z vss {cwire}
Cw_d2_v d2_v vss {cwire}
Cw_d3_x d3_x vss {cwire}
Cw_d3_y d3_y vss {cwire}
Cw_d3_w d3_w vss {cwire}
Cw_d3_u d3_u vss {cwire}
Cw_d3_z d3_z vss {cwire}
Cw_d3_v d3_v vss {cwire}
Cw_d3_t d3_t vss {cwire}
Cw_mux0_x mux0_x vss {cwire}
Cw_mux0_y mux0_y vss {cwire}
Cw_mux0_z mux0_z vss {cwire}
Cw_mux1_x mux1_x vss {cwire}
Cw_mux1_y mux1_y vss {cwire}
Cw_mux1_z mux1_z vss {cwire}
Cw_mux2_x mux2_x vss {cwire}
Cw_mux2_y mux2_y vss {cwire}
Cw_mux2_z mux2_z vss {cwire}
Cw_mux3_x mux3_x vss {cwire}
Cw_mux3_y mux3_y vss {cwire}
Cw_mux3_z mux3_z vss {cwire}
Cw_lo_x lo_x vss {cwire}
Cw_lo_y lo_y vss {cwire}
Cw_lo_z lo_z vss {cwire}
Cw_hd_x hd_x vss {cwire}
Cw_hd_y hd_y vss {cwire}
Cw_hd_w hd_w vss {cwire}
Cw_hd_z hd_z vss {cwire}
Cw_dv_x dv_x vss {cwire}
Cw_dv_z dv_z vss {cwire}
.ends divider
