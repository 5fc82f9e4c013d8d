.subckt pll_core vdd vss ref_clk clk_out div_clk
+ band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 p3 p2 p1 p0 s
+ hold sel1 sel0 cal div_rst cp_en cnt_en cnt_clr bias_en ring_en late
+ cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0

* BIAS
Xbias vdd vss bias_en iref ibias vset sel1 sel0 bias_gen

* OSCILLATOR AND BUFFER
Xvco vdd vss ring_en vctrl band4 band3 band2 band1 band0 ring_p ring_n ring_vco
Xbuf vdd vss ring_p ring_n ibias clk_out clk_pre cml2cmos

* DIVIDER CHAIN
Xpre vdd vss clk_pre mc cal pre_q prescaler23
Xdiv vdd vss pre_q div_rst p3 p2 p1 p0 s div_clk mc divider
Xcnt vdd vss pre_q cnt_en cnt_clr cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 cal_counter

* PHASE DETECTOR, PUMP, FILTER
Xpfd vdd vss ref_clk div_clk div_rst up upb dn dnb pfd
Xcp vdd vss up upb dn dnb iref icp4 icp3 icp2 icp1 icp0 cp_en vctrl charge_pump
Xlf vdd vss vctrl vset hold loop_filter

* DROOP DETECTOR
Xdet vdd vss ref_clk up late droop_det
.ends pll_core
