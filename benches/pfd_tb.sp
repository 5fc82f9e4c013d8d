PFD bench: pulse widths against phase offset and clear by rst, loaded by the pump
.include header.spice
.include cells.spice
.param iref_ua=10 vhold=0.35
.include params.spice
* The operating point goes straight to gmin stepping. A plain Newton start lost it at ss and
* -40 C, and a ramped start with uic left the pump's bias unsettled for the measured cycles.
.option noopiter
.csparam supply={vdd}

* DRIVERS
* The sources are inverted because each reaches its pin through a kit-sized inverter.
* Ref rises every 4 ns from 1 ns. Div follows with offsets of 0, 0, 2, -2, 5, -5, 10 and
* -10 ps, skips cycle 8, comes 20 ps late in cycle 9 while rst is held, and is back at
* 0 ps in cycle 10. Rst is high from 34 ns to 40.5 ns.
Vsupply vdd 0 {vdd}
Vrefsrc refsrc 0 pulse({vdd} 0 0.99n 20p 20p 1.98n 4n)
Vdivsrc divsrc 0 pwl(
+ 0.000n {vdd} 0.990n {vdd} 1.010n 0 2.890n 0 2.910n {vdd} 4.990n {vdd}
+ 5.010n 0 6.890n 0 6.910n {vdd} 8.992n {vdd} 9.012n 0 10.892n 0
+ 10.912n {vdd} 12.988n {vdd} 13.008n 0 14.888n 0 14.908n {vdd} 16.995n {vdd}
+ 17.015n 0 18.895n 0 18.915n {vdd} 20.985n {vdd} 21.005n 0 22.885n 0
+ 22.905n {vdd} 25.000n {vdd} 25.020n 0 26.900n 0 26.920n {vdd} 28.980n {vdd}
+ 29.000n 0 30.880n 0 30.900n {vdd} 37.010n {vdd} 37.030n 0 38.910n 0
+ 38.930n {vdd} 40.990n {vdd} 41.010n 0 42.890n 0 42.910n {vdd} )
Vrstsrc rstsrc 0 pwl(0 {vdd} 33.99n {vdd} 34.01n 0 40.49n 0 40.51n {vdd})
Xref refsrc ref vdd driver
Xdiv divsrc div vdd driver
Xrst rstsrc rst vdd driver

* DEVICE UNDER TEST
Xpfd vdd 0 ref div rst up upb dn dnb pfd

* PUMP LOAD
* Static pins go through a resistance, and vctrl sits on a filter-sized capacitor, so trap
* integration does not ring against an ideal source on a capacitive node.
Iref vdd iref {iref_ua*1u}
Vhigh high 0 {vdd}
Rhigh high en 1k
Rcode4 high icp4 1k
Rlow icp3 0 1k
Vhold hold 0 {vhold}
Rhold hold vctrl 100
Cfilter vctrl 0 1p
Xpump vdd 0 up upb dn dnb iref icp4 icp3 icp3 icp3 icp3 en vctrl charge_pump

.subckt driver in out vdd
Nnd out in 0 0 nmos_rvt l=20n nfin=2
Npd out in vdd vdd pmos_rvt l=20n nfin=2
.ends driver

.tran 1p 46n 0 1p
.control
set wr_singlescale
set wr_vecnames
run
echo "supply_v = $&supply"
let pump = i(vhold)
wrdata pfd.dat v(ref) v(div) v(rst) v(up) v(upb) v(dn) v(dnb) pump

* WIDTHS BY CYCLE
let half = supply/2
foreach k 1 2 3 4 5 6 7
  let start = (4*$k)*1e-9
  meas tran ref_rise when v(ref)=$&half rise=1 td=$&start
  meas tran div_rise when v(div)=$&half rise=1 td=$&start
  meas tran up_rise when v(up)=$&half rise=1 td=$&start
  meas tran up_fall when v(up)=$&half fall=1 td=$&start
  meas tran dn_rise when v(dn)=$&half rise=1 td=$&start
  meas tran dn_fall when v(dn)=$&half fall=1 td=$&start
  let offset = (div_rise-ref_rise)*1e12
  let up_width = (up_fall-up_rise)*1e12
  let dn_width = (dn_fall-dn_rise)*1e12
  echo "offset_ps_$k = $&offset"
  echo "up_width_ps_$k = $&up_width"
  echo "dn_width_ps_$k = $&dn_width"
end

* OVERLAP AT ZERO OFFSET
meas tran up_rise when v(up)=$&half rise=1 td=4n
meas tran up_fall when v(up)=$&half fall=1 td=4n
meas tran dn_rise when v(dn)=$&half rise=1 td=4n
meas tran dn_fall when v(dn)=$&half fall=1 td=4n
let overlap = ((up_fall+dn_fall-abs(up_fall-dn_fall))/2-(up_rise+dn_rise+abs(up_rise-dn_rise))/2)*1e12
echo "reset_overlap_ps = $&overlap"

* CLEAR BY RST
meas tran rst_rise when v(rst)=$&half rise=1 td=30n
meas tran up_clear when v(up)=$&half fall=1 td=33.5n
meas tran up_held max v(up) from=34.3n to=40.4n
meas tran dn_held max v(dn) from=34.3n to=40.4n
let clear = (up_clear-rst_rise)*1e12
echo "rst_clear_ps = $&clear"
echo "up_max_under_rst_v = $&up_held"
echo "dn_max_under_rst_v = $&dn_held"
.endc
.end
