* 2/3 prescaler division ratio
.include header.spice
.include cells.spice
.param freq=6g mc_level=0 cal_level=0 cload=0.45f
.include params.spice
.param tstop={40/freq}
.param edge={min(20p,0.2/freq)}
.option method=trap

* SUPPLIES
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}
Vss vss 0 0
Vmid mid 0 {vdd/2}

* CLOCK THROUGH A TWO-INVERTER BUFFER
Vclk src 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/freq-edge} {1/freq})
Nbuf1p clkb src vdd vdd pmos_rvt l=20n nfin=3
Nbuf1n clkb src vss vss nmos_rvt l=20n nfin=3
Nbuf2p clk clkb vdd vdd pmos_rvt l=20n nfin=6
Nbuf2n clk clkb vss vss nmos_rvt l=20n nfin=6
Cw_clkb clkb vss {cwire}
Cw_clk clk vss {cwire}

* CONTROLS
Vmc mc_src 0 {mc_level*vdd}
Rmc mc_src mc {1k*rscale}
Vcal cal_src 0 {cal_level*vdd}
Rcal cal_src cal {1k*rscale}

* DEVICE UNDER TEST, LOADED LIKE THE DIVIDER AND CAL COUNTER INPUTS
Xdut vdd_dut vss clk mc cal q prescaler23
Cload q vss {cload*cscale}

.tran {0.01/freq} {tstop} uic
.meas tran first when v(q)=v(mid) rise=4
.meas tran last when v(q)=v(mid) rise=12
.meas tran ratio param='(last-first)*freq/8'

.control
set wr_singlescale
set wr_vecnames
run
wrdata prescaler23_tb.dat v(mid) v(clk) v(q)
quit
.endc
.end
