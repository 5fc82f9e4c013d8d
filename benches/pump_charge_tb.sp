PFD and charge pump: charge into vctrl against phase offset at the lock point
.include header.spice
.include cells.spice
* The corner is told apart by its supply. The tt lock point is the loop bench's preset
* (0.3677 V), and those at ss and ff are the noise bench's vctrl.
.param code=16 vlock={vdd < 0.68 ? 0.3516 : (vdd > 0.72 ? 0.3352 : 0.37)}
.include params.spice
* A 1 Tohm shunt on every node lets gmin stepping find the operating point at ff, where it
* failed without one. It adds under 1 pA.
.option rshunt=1e12
.csparam supply={vdd}
.csparam lock={vlock}

* CONTROL BITS
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}
Vsupply vdd 0 {vdd}
Vi4 i4_src 0 {vdd*bit(code, 4)}
Vi3 i3_src 0 {vdd*bit(code, 3)}
Vi2 i2_src 0 {vdd*bit(code, 2)}
Vi1 i1_src 0 {vdd*bit(code, 1)}
Vi0 i0_src 0 {vdd*bit(code, 0)}
Ri4 i4_src icp4 1k
Ri3 i3_src icp3 1k
Ri2 i2_src icp2 1k
Ri1 i1_src icp1 1k
Ri0 i0_src icp0 1k
Vhigh high 0 {vdd}
Rcpen high cp_en 1k
Rbiasen high bias_en 1k
Rsel0 high sel0 1k
Rsel1 sel1 0 1k
Rrst rst 0 1k

* CLOCKS
* The sources are inverted because each reaches its pin through a kit-sized inverter. Ref
* rises every 4 ns from 2 ns. Div follows with no offset, except one period in two from
* 22 ns, which takes offsets of 5, -5, 10, -10, 20, -20, 50, -50, 100 and -100 ps in turn.
* Div then skips three edges, so up is held alone from 102 ns to 114 ns. After the 114 ns
* edge div falls early and rises again at 115.5 ns, so dn is held alone until ref rises at
* 118 ns.
* Every div falling edge is kept 300 ps from ref's, since close breakpoints on both clocks
* stalled the PFD bench.
Vrefsrc refsrc 0 pulse({vdd} 0 1.99n 20p 20p 1.98n 4n)
Vdivsrc divsrc 0 pwl(
+ 0n {vdd} 1.99n {vdd} 2.01n 0 4.29n 0 4.31n {vdd} 5.99n {vdd} 6.01n 0 8.29n 0
+ 8.31n {vdd} 9.99n {vdd} 10.01n 0 12.29n 0 12.31n {vdd} 13.99n {vdd} 14.01n 0 16.29n 0
+ 16.31n {vdd} 17.99n {vdd} 18.01n 0 20.29n 0 20.31n {vdd} 21.995n {vdd} 22.015n 0 24.29n 0
+ 24.31n {vdd} 25.99n {vdd} 26.01n 0 28.29n 0 28.31n {vdd} 29.985n {vdd} 30.005n 0 32.29n 0
+ 32.31n {vdd} 33.99n {vdd} 34.01n 0 36.29n 0 36.31n {vdd} 38n {vdd} 38.02n 0 40.29n 0
+ 40.31n {vdd} 41.99n {vdd} 42.01n 0 44.29n 0 44.31n {vdd} 45.98n {vdd} 46n 0 48.29n 0
+ 48.31n {vdd} 49.99n {vdd} 50.01n 0 52.29n 0 52.31n {vdd} 54.01n {vdd} 54.03n 0 56.29n 0
+ 56.31n {vdd} 57.99n {vdd} 58.01n 0 60.29n 0 60.31n {vdd} 61.97n {vdd} 61.99n 0 64.29n 0
+ 64.31n {vdd} 65.99n {vdd} 66.01n 0 68.29n 0 68.31n {vdd} 70.04n {vdd} 70.06n 0 72.29n 0
+ 72.31n {vdd} 73.99n {vdd} 74.01n 0 76.29n 0 76.31n {vdd} 77.94n {vdd} 77.96n 0 80.29n 0
+ 80.31n {vdd} 81.99n {vdd} 82.01n 0 84.29n 0 84.31n {vdd} 86.09n {vdd} 86.11n 0 88.29n 0
+ 88.31n {vdd} 89.99n {vdd} 90.01n 0 92.29n 0 92.31n {vdd} 93.89n {vdd} 93.91n 0 96.29n 0
+ 96.31n {vdd} 97.99n {vdd} 98.01n 0 100.29n 0 100.31n {vdd} 113.99n {vdd} 114.01n 0 114.49n 0
+ 114.51n {vdd} 115.49n {vdd} 115.51n 0 118.29n 0 118.31n {vdd} )
Xref refsrc ref vdd driver
Xdiv divsrc div vdd driver

* BIAS GENERATOR
Xbias vdd 0 bias_en iref ibias vset sel1 sel0 bias_gen
Nbufdiode ibias ibias 0 0 nmos_slvt l=20n nfin=8 $ stands in for the buffer tail
Nbuftail 0 ibias 0 0 nmos_slvt l=20n nfin=8 $ stands in for the buffer tail

* PFD AND PUMP
Xpfd vdd 0 ref div rst up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb iref icp4 icp3 icp2 icp1 icp0 cp_en vctrl charge_pump

* VCTRL HELD
* Vctrl sits on 1 pF behind 100 ohm rather than on the source itself, because trap makes an
* ideal source on a capacitive node ring. The capacitor hands its charge on to the source
* within 1 ns, so each period's integral of the source current is the pump's charge.
Vhold hold 0 {vlock}
Rhold hold vctrl 100
Chold vctrl 0 1p

.subckt driver in out vdd
Nnd out in 0 0 nmos_rvt l=20n nfin=2
Npd out in vdd vdd pmos_rvt l=20n nfin=2
.ends driver

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save i(vhold) v(ref) v(div) v(up) v(dn) v(vctrl) v(xcp.dump)
tran 0.5p 119n 0 0.5p
wrdata pump_charge.dat v(ref) v(div) v(up) v(dn) i(vhold) v(vctrl) v(xcp.dump)
echo "supply_v = $&supply"
echo "vlock_v = $&lock"
let half = supply/2

* ONE SIDE HELD ON
* Up is read over the last 4 ns of its 12 ns. Vctrl rises by the 4 mV that the 100 ohm drops,
* and the up current follows the replica loop for about 5 ns at ss before it settles.
meas tran up_alone avg i(vhold) from=110n to=113.9n
meas tran dn_alone avg i(vhold) from=117n to=117.95n
let iup = up_alone
let iup_ua = up_alone*1e6
let idn_ua = -dn_alone*1e6
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"

* ZERO OFFSET
meas tran charge integ i(vhold) from=13n to=17n
meas tran charge_next integ i(vhold) from=17n to=21n
let charge_fc = charge*1e15
let next_fc = charge_next*1e15
echo "charge_fc_zero = $&charge_fc"
echo "next_fc_zero = $&next_fc"

* OFFSET PAIRS
* Each period is read from 1 ns ahead of its ref edge, and so is the quiet period after it.
let k = 5
foreach dt 5 10 20 50 100
  let begin = (1+4*k)*1e-9
  let finish = begin+4e-9
  let after = begin+8e-9
  meas tran ref_rise when v(ref)=$&half rise=1 td=$&begin
  meas tran div_rise when v(div)=$&half rise=1 td=$&begin
  meas tran charge integ i(vhold) from=$&begin to=$&finish
  meas tran charge_next integ i(vhold) from=$&finish to=$&after
  let offset = (div_rise-ref_rise)*1e12
  let charge_fc = charge*1e15
  let next_fc = charge_next*1e15
  let share = charge/(iup*offset*1e-12)
  echo "offset_ps_early_$dt = $&offset"
  echo "charge_fc_early_$dt = $&charge_fc"
  echo "next_fc_early_$dt = $&next_fc"
  echo "share_early_$dt = $&share"

  let begin = begin+8e-9
  let finish = begin+4e-9
  let after = begin+8e-9
  meas tran ref_rise when v(ref)=$&half rise=1 td=$&begin
  meas tran div_rise when v(div)=$&half rise=1 td=$&begin
  meas tran charge integ i(vhold) from=$&begin to=$&finish
  meas tran charge_next integ i(vhold) from=$&finish to=$&after
  let offset = (div_rise-ref_rise)*1e12
  let charge_fc = charge*1e15
  let next_fc = charge_next*1e15
  let share = charge/(iup*offset*1e-12)
  echo "offset_ps_late_$dt = $&offset"
  echo "charge_fc_late_$dt = $&charge_fc"
  echo "next_fc_late_$dt = $&next_fc"
  echo "share_late_$dt = $&share"
  let k = k+4
end
.endc
.end
