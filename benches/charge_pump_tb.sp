Charge pump bench: currents against vctrl, leakage and output noise
.include header.spice
.include cells.spice
.param code=16 iref_ua=10 vhold=0.35
.include params.spice
* A 1 Tohm shunt on every node keeps gmin stepping clear of singular steps, at under 1 pA.
.option rshunt=1e12
.csparam supply={vdd}
.csparam hold={vhold}

* CODE BITS
.param b4={floor(code/16)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}

* FIXTURE
Vsupply vdd 0 {vdd}
Iref vdd iref {iref_ua*1u}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
* En falls at 1 ns in the transient, and every other analysis sees it high.
Ven en 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
V4 icp4 0 {b4*vdd}
V3 icp3 0 {b3*vdd}
V2 icp2 0 {b2*vdd}
V1 icp1 0 {b1*vdd}
V0 icp0 0 {b0*vdd}
Vhold vctrl 0 dc {vhold} ac 1
Hsense sense 0 Vhold 1
Xpump vdd 0 up upb dn dnb iref icp4 icp3 icp2 icp1 icp0 en vctrl charge_pump

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* UP CURRENT
alter vup dc = $&supply
alter vupb dc = 0
dc vhold 0 $&supply 0.01
let iup = i(vhold)
wrdata up.dat iup

* DOWN CURRENT
alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = $&supply
alter vdnb dc = 0
dc vhold 0 $&supply 0.01
let idn = -i(vhold)
wrdata down.dat idn

* LEAKAGE, BOTH OFF
alter vdn dc = 0
alter vdnb dc = $&supply
dc vhold 0 $&supply 0.01
let ileak = i(vhold)
wrdata leak.dat ileak
op
let leak_na = i(vhold)*1e9
echo "pump_leak_na = $&leak_na"

* NOISE, BOTH ON
alter vup dc = $&supply
alter vupb dc = 0
alter vdn dc = $&supply
alter vdnb dc = 0
noise v(sense) vhold lin 1 1meg 1meg
let noise_pa = onoise_spectrum*1e12
echo "pump_noise_pa = $&noise_pa"

* DAC CODES, UP ON
alter vdn dc = 0
alter vdnb dc = $&supply
alter v4 dc = 0
alter v3 dc = $&supply
alter v2 dc = $&supply
alter v1 dc = $&supply
alter v0 dc = $&supply
op
let dac_ua = i(vhold)*1e6
echo "dac15_ua = $&dac_ua"
alter v3 dc = 0
alter v2 dc = 0
alter v1 dc = 0
alter v0 dc = 0
op
let dac_ua = i(vhold)*1e6
echo "dac0_ua = $&dac_ua"
alter v4 dc = $&supply
alter v3 dc = $&supply
alter v2 dc = $&supply
alter v1 dc = $&supply
alter v0 dc = $&supply
op
let dac_ua = i(vhold)*1e6
echo "dac31_ua = $&dac_ua"

* DISABLED, BOTH ON
* The operating point with en low has floating pump nodes and fails to converge when cold,
* so en is dropped during a transient instead.
alter vup dc = $&supply
alter vupb dc = 0
alter vdn dc = $&supply
alter vdnb dc = 0
tran 2p 3n
meas tran off_current avg i(vhold) from=2.5n to=3n
let off_na = off_current*1e9
echo "pump_off_na = $&off_na"
.endc
.end
