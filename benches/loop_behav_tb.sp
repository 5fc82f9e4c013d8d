behavioural loop around the loop filter, phase step from a preset vctrl
.include header.spice
.include cells.spice
.param kvco=2.5g fref=250meg n=20 icp={50u*vdd/0.7/rscale}
.param ffree={n*fref} vfree=0.35 offset=0 early=100p reset=50p
.param edge=0.0025 stop=250n
.param vlock={vfree + (n*fref - ffree)/kvco}
.include params.spice

* SUPPLY AND HOLD
Vsup vdd 0 {vdd}
Vgnd vss 0 0
Vset vset 0 {vfree}
Rhold hold vss 1k

* FILTER UNDER TEST
Xlf vdd vss vctrl vset hold loop_filter

* RING AS A PHASE INTEGRATOR IN CYCLES
Bfring fring 0 V = ffree + kvco*(v(vctrl)-vfree)
Cphase ringphase 0 1n
Bphase 0 ringphase I = 1n*v(fring)

* DIVIDER BY N
Bdivide divphase 0 V = v(ringphase)/n
Bfdiv fdiv 0 V = v(fring)/n

* REFERENCE PHASE, STARTED EARLY
Bref refphase 0 V = fref*(time+early) + 0.5

* EDGE COUNTS
* Each count steps over edge cycles (10 ps at 250 MHz) so the solver sees a ramp, not a jump.
* The same ramp on both inputs cancels in the phase error.
Bnref nref 0 V = floor(v(refphase)) - 1 + min((v(refphase)-floor(v(refphase)))/edge, 1)
Bndiv ndiv 0 V = floor(v(divphase)) - 1 + min((v(divphase)-floor(v(divphase)))/edge, 1)
Bnrefold nrefold 0 V = floor(v(refphase)-fref*reset) - 1
+ + min((v(refphase)-fref*reset-floor(v(refphase)-fref*reset))/edge, 1)
Bndivold ndivold 0 V = floor(v(divphase)-v(fdiv)*reset) - 1
+ + min((v(divphase)-v(fdiv)*reset-floor(v(divphase)-v(fdiv)*reset))/edge, 1)

* TRI-STATE PFD WITH RESET DELAY
* Both flops clear one reset delay after the later edge, which is the older count's minimum.
Bup up 0 V = min(max(v(nref) - min(v(nrefold), v(ndivold)), 0), 1)
Bdn dn 0 V = min(max(v(ndiv) - min(v(nrefold), v(ndivold)), 0), 1)

* PUMP, POLARITY FROM THE SIGN OF KVCO
Bpump vss vctrl I = icp*sgn(kvco)*(v(up) - v(dn))

.ic v(ringphase)={0.5*n} v(vctrl)={vlock+offset} v(xlf.zero)={vlock+offset}
.tran 1p {stop} 0 1p
.csparam tstop={stop} tref={1/fref} twindow={stop-20/fref}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
let error = v(refphase) - v(divphase)
meas tran error_max max error from=$&twindow to=$&tstop
meas tran error_min min error from=$&twindow to=$&tstop
meas tran error_end find error at=$&tstop
meas tran error_start find error at=$&twindow
let frequency_error_ppm = (error_start - error_end)/20*1e6
let edge_offset_ps = max(abs(error_max), abs(error_min))*tref*1e12
print frequency_error_ppm edge_offset_ps
wrdata loop_trace.txt v(vctrl) v(up) v(dn) error
.endc
.end
