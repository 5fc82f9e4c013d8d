bias generator start-up, currents, taps and power
.include header.spice
.include cells.spice
.param ramp=50n settle=150n dwell=80n
.param tsel={ramp+settle}
.include params.spice

* SUPPLY RAMP
Vsup supply 0 PWL(0 0 {ramp} {vdd})
Rsup supply vdd 1
Cdecap vdd 0 10p
Vgnd vss 0 0

* ENABLE AND TAP SELECT
Ven enable 0 PWL(0 0 {ramp} {vdd} {tsel+4*dwell} {vdd} {tsel+4*dwell+20p} 0)
Ren enable en 1k
Vs1 s1 0 PWL(0 0 {tsel+2*dwell} 0 {tsel+2*dwell+20p} {vdd})
Vs0 s0 0 PWL(0 0 {tsel+dwell} 0 {tsel+dwell+20p} {vdd} {tsel+2*dwell} {vdd} {tsel+2*dwell+20p} 0
+ {tsel+3*dwell} 0 {tsel+3*dwell+20p} {vdd})
Rs1 s1 sel1 1k
Rs0 s0 sel0 1k

* BIAS GENERATOR
Vbiassupply vdd vddbias 0
Xbias vddbias vss en iref ibias vset sel1 sel0 bias_gen

* PUMP AND BUFFER TAIL AS LOADS
* Ibias sees only the buffer's tail diode and the gate of its tail device, so these stand in
* for the buffer. A whole buffer with both inputs on one bias lost its latch state when
* ibias fell at disable, and trap stalled on the balanced latch at ff with slow passives.
Viref iref pumpref 0
Xcp vdd vss vss vdd vss vdd pumpref vdd vss vss vss vss vdd vctrl charge_pump
Vibias ibias bufbias 0
Nbufdiode bufbias bufbias vss vss nmos_slvt l=20n nfin=8
Nbuftail vss bufbias vss vss nmos_slvt l=20n nfin=8

* FILTER ON THE TAP, HELD
Vhold h 0 PWL(0 0 {ramp} {vdd})
Rhold h hold 1k
Xlf vdd vss vctrl vset hold loop_filter

.tran 20p {tsel+7*dwell} 0 50p uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let supply_current = i(Vbiassupply)
wrdata bias_trace.txt v(vdd) v(en) v(sel1) v(sel0) i(Viref) i(Vibias) v(vset) v(iref) v(ibias) v(xbias.pbias) supply_current
.endc
.end
