Charge pump bench: currents against vctrl, leakage and output noise
.include header.spice
.include cells.spice
.param code=16 iref_ua=10 vhold=0.35 pulses=1
.include params.spice
* A 1 Tohm shunt on every node keeps gmin stepping clear of singular steps, at under 1 pA.
.option rshunt=1e12
* start.spice, which the script writes, sets how the operating points start. The first start
* goes straight to gmin stepping, because a plain Newton start from zero left some mismatch
* seeds in a state that no stepping recovered from. A run that stops is made again with plain
* Newton ahead of the stepping. The start sits in a file, because reset drops an option set in
* the control block.
.include start.spice
.csparam supply={vdd}
.csparam hold={vhold}
.csparam pulses_on={pulses}

* CODE BITS
.param b4={floor(code/16)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}
.csparam bit4={b4*vdd} bit3={b3*vdd} bit2={b2*vdd} bit1={b1*vdd} bit0={b0*vdd}

* FIXTURE
* The DC analyses use the dc values. The transient puts a 48 ps pulse on both switches at
* vctrl = 0.2 V, vdd/2 and vdd - 0.2 V, reads the leakage 8 ns after each pulse, then holds
* both on and drops en at 124 ns. Each step of vctrl comes 40 ns ahead of its pulse, because
* the dump follower slews near 3 mV/ns at ss and -40 C and a lagging dump node adds charge.
Vsupply vdd 0 {vdd}
Iref vdd iref {iref_ua*1u}
* The bias generator's mirror can't lift iref above vdd, and this clamp gives the ideal source
* the same bound. Without it Newton drove iref far out and lost the operating point of
* mismatch seeds at ff and at -40 C. It leaks 0.7 nA at ff and 125 C.
Nclamp iref iref vdd vss nmos_rvt l=20n nfin=1
Vup up 0 dc 0 pwl(0 0 10n 0 10.01n {vdd} 10.048n {vdd} 10.058n 0 60n 0 60.01n {vdd} 60.048n {vdd}
+ 60.058n 0 110n 0 110.01n {vdd} 110.048n {vdd} 110.058n 0 122n 0 122.01n {vdd})
Vupb upb 0 dc {vdd} pwl(0 {vdd} 10n {vdd} 10.01n 0 10.048n 0 10.058n {vdd} 60n {vdd} 60.01n 0 60.048n 0
+ 60.058n {vdd} 110n {vdd} 110.01n 0 110.048n 0 110.058n {vdd} 122n {vdd} 122.01n 0)
Vdn dn 0 dc 0 pwl(0 0 10n 0 10.01n {vdd} 10.048n {vdd} 10.058n 0 60n 0 60.01n {vdd} 60.048n {vdd}
+ 60.058n 0 110n 0 110.01n {vdd} 110.048n {vdd} 110.058n 0 122n 0 122.01n {vdd})
Vdnb dnb 0 dc {vdd} pwl(0 {vdd} 10n {vdd} 10.01n 0 10.048n 0 10.058n {vdd} 60n {vdd} 60.01n 0 60.048n 0
+ 60.058n {vdd} 110n {vdd} 110.01n 0 110.048n 0 110.058n {vdd} 122n {vdd} 122.01n 0)
Ven en 0 dc {vdd} pwl(0 {vdd} 124n {vdd} 124.02n 0)
V4 icp4 0 {b4*vdd}
V3 icp3 0 {b3*vdd}
V2 icp2 0 {b2*vdd}
V1 icp1 0 {b1*vdd}
V0 icp0 0 {b0*vdd}
Vhold vctrl 0 dc {vhold} ac 1 pwl(0 0.2 20n 0.2 20.1n {vdd/2} 70n {vdd/2} 70.1n {vdd-0.2} 120n {vdd-0.2}
+ 120.1n {vdd/2})
Hsense sense 0 Vhold 1
Xpump vdd 0 up upb dn dnb iref icp4 icp3 icp2 icp1 icp0 en vctrl charge_pump

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
let reference_ua = @iref[dc]*1e6
echo "pump_iref_ua = $&reference_ua"

* UP CURRENT
* Every sweep starts at vhold from a reset circuit and runs out to one rail. A sweep that
* starts near a rail, or from the state another sweep left, fails gmin stepping because
* the dump follower is out of range there. The idle down side is switched fully off,
* because the follower cannot take a whole one-sided current.
alter vup dc = $&supply
alter vupb dc = 0
alter vdnb dc = 0
dc vhold $&hold 0 -0.01
let iup = i(vhold)
wrdata up_low.dat iup
reset
alter vup dc = $&supply
alter vupb dc = 0
alter vdnb dc = 0
dc vhold $&hold $&supply 0.01
let iup = i(vhold)
wrdata up_high.dat iup

* DOWN CURRENT
* The down current is the up current less the net current with both on. A sweep with the
* up side switched fully off leaves pup to leakage alone, and its operating point failed
* for one mismatch seed at ff with slow passives.
reset
alter vup dc = $&supply
alter vupb dc = 0
alter vdn dc = $&supply
alter vdnb dc = 0
dc vhold $&hold 0 -0.005
let inet = i(vhold)
wrdata both_low.dat inet

reset
alter vup dc = $&supply
alter vupb dc = 0
alter vdn dc = $&supply
alter vdnb dc = 0
dc vhold $&hold $&supply 0.01
let inet = i(vhold)
wrdata both_high.dat inet

* NOMINAL ONLY
* Mismatch runs skip the code ends, the transient and the noise.
if $&pulses_on > 0


* DAC CODES, UP ON
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = 0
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

* PULSES, LEAKAGE AND DISABLE
* Operating points with both switches off or with en low leave pump nodes that only leakage
* defines, and gmin stepping fails on them. Leakage is taken in the idle time after each
* pulse and en is dropped at the end, all in one transient.
  alter vup dc = 0
  alter vupb dc = $&supply
  alter vdn dc = 0
  alter vdnb dc = $&supply
  alter v4 dc = $&bit4
  alter v3 dc = $&bit3
  alter v2 dc = $&bit2
  alter v1 dc = $&bit1
  alter v0 dc = $&bit0
  tran 5p 127n 0 20p
  meas tran charge_low integ i(vhold) from=9.9n to=12n
  meas tran charge_mid integ i(vhold) from=59.9n to=62n
  meas tran charge_high integ i(vhold) from=109.9n to=112n
  meas tran leak_low avg i(vhold) from=18n to=19.9n
  meas tran leak_mid avg i(vhold) from=68n to=69.9n
  meas tran leak_high avg i(vhold) from=118n to=119.9n
  meas tran off_current avg i(vhold) from=126n to=127n
  let leak_low_na = leak_low*1e9
  let leak_mid_na = leak_mid*1e9
  let leak_high_na = leak_high*1e9
  echo "leak_low_na = $&leak_low_na"
  echo "leak_mid_na = $&leak_mid_na"
  echo "leak_high_na = $&leak_high_na"
  let low_fc = charge_low*1e15
  let mid_fc = charge_mid*1e15
  let high_fc = charge_high*1e15
  let off_na = off_current*1e9
  echo "zero_charge_low_fc = $&low_fc"
  echo "zero_charge_mid_fc = $&mid_fc"
  echo "zero_charge_high_fc = $&high_fc"
  echo "pump_off_na = $&off_na"
end

* NOISE, BOTH ON
if $&pulses_on > 0
  alter vup dc = $&supply
  alter vupb dc = 0
  alter vdn dc = $&supply
  alter vdnb dc = 0
  alter ven dc = $&supply
  noise v(sense) vhold lin 1 1meg 1meg
  let noise_pa = onoise_spectrum*1e12
  echo "pump_noise_pa = $&noise_pa"
end
.endc
.end
