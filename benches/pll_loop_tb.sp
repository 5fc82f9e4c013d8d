Cacora closed loop on transistors, locked at one channel
.include header.spice
.include cells.spice
.include pll_core.sp

* RUN PARAMETERS
.param band_code=8 icp_code=16 p_code=10 s_bit=0 vpre=0.35
.param t_release=10n t_ref=13.9n t_stop=250n t_max=4p
.param ref_period=4n vnode_c1={vpre} c1_kick=0 c2_kick=0
* pbias less vdd, settled, from the bias bench at the corner; about -0.41 V at tt
.param pbias_pre=-0.41
.include params.spice

* KLU factors the matrix with the same steps as Sparse 1.3: a 30 ns lock slice at tt took 140 s
* of CPU against 154 s, with vctrl the same to 1e-8 V. Decks with .noise keep Sparse, which
* KLU breaks.
.option klu

* SUPPLY AND TILE LOAD
Vdd vdd 0 pwl(0 0 200p {vdd})
Vss vss 0 0
Cload clk_out vss 10f

* REFERENCE
* The first rising edge crosses mid-supply at t_ref, which bench loop places a preset advance
* ahead of the first divider edge after release.
Vref ref_src 0 pulse(0 {vdd} {t_ref-10p} 20p 20p {ref_period/2-20p} {ref_period})
Rref ref_src ref_clk 200

* STATIC CONTROL BITS
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}
Vb4 b4_src 0 {vdd*bit(band_code, 4)}
Vb3 b3_src 0 {vdd*bit(band_code, 3)}
Vb2 b2_src 0 {vdd*bit(band_code, 2)}
Vb1 b1_src 0 {vdd*bit(band_code, 1)}
Vb0 b0_src 0 {vdd*bit(band_code, 0)}
Rb4 b4_src band4 1k
Rb3 b3_src band3 1k
Rb2 b2_src band2 1k
Rb1 b1_src band1 1k
Rb0 b0_src band0 1k
Vi4 i4_src 0 {vdd*bit(icp_code, 4)}
Vi3 i3_src 0 {vdd*bit(icp_code, 3)}
Vi2 i2_src 0 {vdd*bit(icp_code, 2)}
Vi1 i1_src 0 {vdd*bit(icp_code, 1)}
Vi0 i0_src 0 {vdd*bit(icp_code, 0)}
Ri4 i4_src icp4 1k
Ri3 i3_src icp3 1k
Ri2 i2_src icp2 1k
Ri1 i1_src icp1 1k
Ri0 i0_src icp0 1k
Vp3 p3_src 0 {vdd*bit(p_code, 3)}
Vp2 p2_src 0 {vdd*bit(p_code, 2)}
Vp1 p1_src 0 {vdd*bit(p_code, 1)}
Vp0 p0_src 0 {vdd*bit(p_code, 0)}
Vs s_src 0 {vdd*s_bit}
Rp3 p3_src p3 1k
Rp2 p2_src p2 1k
Rp1 p1_src p1 1k
Rp0 p0_src p0 1k
Rs s_src s 1k
Vhold hold_src 0 0
Vsel1 sel1_src 0 0
Vsel0 sel0_src 0 {vdd}
Vcal cal_src 0 0
Vcpen cpen_src 0 {vdd}
Vcnten cnten_src 0 0
Vcntclr cntclr_src 0 {vdd}
Vbiasen biasen_src 0 {vdd}
Rhold hold_src hold 1k
Rsel1 sel1_src sel1 1k
Rsel0 sel0_src sel0 1k
Rcal cal_src cal 1k
Rcpen cpen_src cp_en 1k
Rcnten cnten_src cnt_en 1k
Rcntclr cntclr_src cnt_clr 1k
Rbiasen biasen_src bias_en 1k

* SEQUENCED CONTROLS
Vringen ringen_src 0 pwl(0 0 300p 0 320p {vdd})
Vdivrst divrst_src 0 pwl(0 {vdd} {t_release-10p} {vdd} {t_release+10p} 0)
Rringen ringen_src ring_en 1k
Rdivrst divrst_src div_rst 200

* CORE
Xcore vdd vss ref_clk clk_out div_clk
+ band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 p3 p2 p1 p0 s
+ hold sel1 sel0 cal div_rst cp_en cnt_en cnt_clr bias_en ring_en late
+ cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 pll_core

* PRESET
* The run starts from a supply ramp with every node at zero but the preset ones, because
* the dynamic flops of the divider have no operating point that Newton finds reliably. The
* bias generator's two slow nodes are preset too, as the product has them long before Close:
* the divider node, whose 10 ns time constant would hold the pump below its current, and
* pbias, whose 0.5 pF compensation capacitor to vdd settles over tens of ns at ss. At t = 0
* vdd is zero, so pbias starts at its settled value less vdd and the capacitor carries it up
* with the supply ramp. The ramp carries the C1 node and vctrl up through C1s and C2s in the
* same way, by c1_kick and c2_kick, which bench loop gives from the filter's capacitors.
.ic v(xcore.vctrl)={vpre-c2_kick} v(xcore.xlf.zero)={vnode_c1-c1_kick} v(xcore.xbias.vref)={vdd/2}
+ v(xcore.xbias.pbias)={pbias_pre}

* Trap crossed the buffer's 6 ps output edges in single 4 ps steps, because the default
* charge tolerance of 10 fC exceeds the charge of the node, and its overshoot and ringing
* around the rail stalled Newton on clk_out as the buffer made its first edges. The tighter
* tolerance shortens the steps at those edges, and a mu just under one half damps the ringing.
.option chgtol=1e-15 xmu=0.49
.tran {t_max} {t_stop} 0 {t_max} uic

.control
save v(ref_clk) v(div_clk) v(clk_out) v(xcore.vctrl) i(vdd)
run
set wr_singlescale
set wr_vecnames
* A run can end on a step too short for the default eight digits, which would repeat its
* last time stamp.
set numdgt=15
wrdata loop.txt v(ref_clk) v(div_clk) v(clk_out) v(xcore.vctrl) i(vdd)
let points = length(time)
print points
.endc
.end
