* STAND-IN CORE
* pll_core's ports and the nodes that the droop deck presets. late rises before edge
* late_edge and stays high for two edges. The counter shows count_1 up to the first read
* after the freeze on that edge, then count_2 up to the second read, and so on to count_4.
.subckt stand_in_filter ground
Rzero zero ground 1k
.ends stand_in_filter

.subckt stand_in_bias ground
Rvref vref ground 1k
Rpbias pbias ground 1k
.ends stand_in_bias

.subckt pll_core vdd vss ref_clk clk_out div_clk
+ band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 p3 p2 p1 p0 s
+ hold sel1 sel0 cal div_rst cp_en cnt_en cnt_clr bias_en ring_en late
+ cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0
Rvctrl vctrl 0 1k
Xlf 0 stand_in_filter
Xbias 0 stand_in_bias
Vclk clk_out 0 pulse(0 0.7 0 10p 10p 90p 200p)
Vdiv div_clk 0 pulse(0 0.7 0 10p 10p 2n 4n)
.param late_on={t_ref + ref_period*(late_edge - 1) + 1n}
Vlate late_unit 0 pwl(0 0 {late_on} 0 {late_on+10p} 1 {late_on+8n} 1 {late_on+8.01n} 0)
Blate late 0 v = v(late_unit) * v(vdd)
.param read_one={t_ref + ref_period*(late_edge + 11.5)}
Vcount count 0 pwl(0 {count_1} {read_one} {count_1} {read_one+1p} {count_2}
+ {read_one+10*ref_period} {count_2} {read_one+10*ref_period+1p} {count_3}
+ {read_one+20*ref_period} {count_3} {read_one+20*ref_period+1p} {count_4})
Rcount count 0 1meg
.func count_bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}
Bc9 cnt9 0 v = v(vdd) * count_bit(v(count), 9)
Bc8 cnt8 0 v = v(vdd) * count_bit(v(count), 8)
Bc7 cnt7 0 v = v(vdd) * count_bit(v(count), 7)
Bc6 cnt6 0 v = v(vdd) * count_bit(v(count), 6)
Bc5 cnt5 0 v = v(vdd) * count_bit(v(count), 5)
Bc4 cnt4 0 v = v(vdd) * count_bit(v(count), 4)
Bc3 cnt3 0 v = v(vdd) * count_bit(v(count), 3)
Bc2 cnt2 0 v = v(vdd) * count_bit(v(count), 2)
Bc1 cnt1 0 v = v(vdd) * count_bit(v(count), 1)
Bc0 cnt0 0 v = v(vdd) * count_bit(v(count), 0)
Cl1 cal 0 1f
Cl2 cp_en 0 1f
Cl3 cnt_en 0 1f
Cl4 cnt_clr 0 1f
Cl5 div_rst 0 1f
Cl6 ring_en 0 1f
Cl7 band4 0 1f
.ends pll_core
