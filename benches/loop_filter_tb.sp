loop filter hold settling, leakage and pump-pulse response
.include header.spice
.include cells.spice
.param ramp=20n window=64n start=60n leak=250n width=2n
.param tsel1={start+window} tsel2={start+2*window} trelease={start+3*window}
.param tpulse={trelease+leak+20n}
.include params.spice

* SUPPLY RAMP
Vsup supply 0 PWL(0 0 {ramp} {vdd})
Rsup supply vdd 1
Cdecap vdd 0 10p
Vgnd vss 0 0
Ven enable 0 PWL(0 0 {ramp} {vdd})
Ren enable en 1k

* HOLD AND TAP SELECT
* Two ns after release the tap drops from 2vdd/3 to vdd/3, so the open switches see a third of vdd.
Vh h 0 PWL(0 0 {start} 0 {start+20p} {vdd} {trelease} {vdd} {trelease+20p} 0)
Rh h hold 1k
Vs1 s1 0 PWL(0 0 {tsel2} 0 {tsel2+20p} {vdd} {trelease+2n} {vdd} {trelease+2n+20p} 0)
Vs0 s0 0 PWL(0 0 {ramp} {vdd} {tsel1} {vdd} {tsel1+20p} 0)
Rs1 s1 sel1 1k
Rs0 s0 sel0 1k

* BIAS GENERATOR, BUFFER TAIL DIODE AS THE IBIAS LOAD
Xbias vdd vss en iref ibias vset sel1 sel0 bias_gen
Nibiasd ibias ibias vss vss nmos_slvt l=20n nfin=8

* PUMP, OFF UNTIL THE PULSE, 50 UA CODE
Vcpen cpen 0 PWL(0 0 {tpulse-15n} 0 {tpulse-15n+20p} {vdd})
Rcpen cpen cp_en 1k
Vup upsource 0 PULSE(0 {vdd} {tpulse} 20p 20p {width} 1)
Vupb upbsource 0 PULSE({vdd} 0 {tpulse} 20p 20p {width} 1)
Rup upsource up 1k
Rupb upbsource upb 1k
Xcp vdd vss up upb vss vdd iref vdd vss vss vss vss cp_en pumpout charge_pump
Vpump pumpout vctrl 0

* FILTER UNDER TEST
Xlf vdd vss vctrl vset hold loop_filter

* IDEAL COPY FED WITH THE MEASURED PUMP CURRENT
Fideal vss ideal Vpump 1
Rideal ideal idealzero {5.36k*rscale}
C1ideal idealzero vss {13.6p*cscale}
C2ideal ideal vss {0.68p*cscale}

.ic v(vctrl)=0 v(xlf.zero)=0 v(ideal)=0 v(idealzero)=0
.tran 20p {tpulse+100n} 0 50p uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata filter_trace.txt v(hold) v(sel1) v(sel0) v(vset) v(vctrl) v(xlf.zero) v(ideal)
.endc
.end
