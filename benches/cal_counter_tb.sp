* Calibration counter, count read back after a gated burst
.include header.spice
.include cells.spice
.param freq=2.5g edges=37 warmup=5
.include params.spice
.param period={1/freq}
.param clear_on={(warmup+1.5)*period}
.param clear_off={clear_on+2*period}
.param count_on={clear_off+1.5*period}
.param count_off={count_on+edges*period}
.param read_time={count_off+4*period}
.param tstop={read_time+0.1n}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}
Vss vss 0 0
Vmid mid 0 {vdd/2}

* PRESCALER OUTPUT RATE THROUGH A TWO-INVERTER BUFFER
Vclk src 0 pulse(0 {vdd} 0 20p 20p {0.5*period-20p} {period})
Nbuf1p clkb src vdd vdd pmos_rvt l=20n nfin=2
Nbuf1n clkb src vss vss nmos_rvt l=20n nfin=2
Nbuf2p clk clkb vdd vdd pmos_rvt l=20n nfin=3
Nbuf2n clk clkb vss vss nmos_rvt l=20n nfin=3
Cw_clkb clkb vss {cwire}
Cw_clk clk vss {cwire}

* ENABLE AND CLEAR, EDGES HALFWAY BETWEEN CLOCK EDGES
* A short burst before the clear leaves a count for the clear to remove.
Ven en_src 0 pwl(0 0 {0.5*period} 0 {0.5*period+20p} {vdd} {(warmup+0.5)*period} {vdd}
+ {(warmup+0.5)*period+20p} 0 {count_on} 0 {count_on+20p} {vdd} {count_off} {vdd} {count_off+20p} 0)
Ren en_src en {1k*rscale}
Vclr clr_src 0 pwl(0 0 {clear_on} 0 {clear_on+20p} {vdd} {clear_off} {vdd} {clear_off+20p} 0)
Rclr clr_src clr {1k*rscale}

* DEVICE UNDER TEST, OUTPUTS LOADED BY LOGIC INPUTS
Xdut vdd_dut vss clk en clr cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 cal_counter
Cl9 cnt9 vss {0.2f*cscale}
Cl8 cnt8 vss {0.2f*cscale}
Cl7 cnt7 vss {0.2f*cscale}
Cl6 cnt6 vss {0.2f*cscale}
Cl5 cnt5 vss {0.2f*cscale}
Cl4 cnt4 vss {0.2f*cscale}
Cl3 cnt3 vss {0.2f*cscale}
Cl2 cnt2 vss {0.2f*cscale}
Cl1 cnt1 vss {0.2f*cscale}
Cl0 cnt0 vss {0.2f*cscale}

.tran {0.02*period} {tstop} uic
.meas tran b9 find v(cnt9) at={read_time}
.meas tran b8 find v(cnt8) at={read_time}
.meas tran b7 find v(cnt7) at={read_time}
.meas tran b6 find v(cnt6) at={read_time}
.meas tran b5 find v(cnt5) at={read_time}
.meas tran b4 find v(cnt4) at={read_time}
.meas tran b3 find v(cnt3) at={read_time}
.meas tran b2 find v(cnt2) at={read_time}
.meas tran b1 find v(cnt1) at={read_time}
.meas tran b0 find v(cnt0) at={read_time}
.meas tran count param='512*floor(b9/vdd+0.5)+256*floor(b8/vdd+0.5)+128*floor(b7/vdd+0.5)+64*floor(b6/vdd+0.5)+32*floor(b5/vdd+0.5)+16*floor(b4/vdd+0.5)+8*floor(b3/vdd+0.5)+4*floor(b2/vdd+0.5)+2*floor(b1/vdd+0.5)+floor(b0/vdd+0.5)'
.meas tran applied param='edges'
.meas tran count_error param='count-applied'

.control
set wr_singlescale
set wr_vecnames
run
wrdata cal_counter_tb.dat v(mid) v(clk) v(en) v(clr) v(cnt9) v(cnt8) v(cnt7) v(cnt6) v(cnt5) v(cnt4) v(cnt3) v(cnt2) v(cnt1) v(cnt0)
quit
.endc
.end
