Droop detector bench: late against the divider's lag behind the reference, with the PFD loaded by the pump
.include header.spice
.include cells.spice
.param iref_ua=10 vhold={vdd/2} cycles=2 step_max=2p
.param lag_0=0 lag_1=0 lag_2=0 lag_3=0 lag_4=0 lag_5=0 lag_6=0 lag_7=0 lag_8=0 lag_9=0 lag_10=0 lag_11=0 lag_12=0 lag_13=0 lag_14=0 lag_15=0 lag_16=0 lag_17=0 lag_18=0 lag_19=0
.include params.spice
* The operating point goes straight to gmin stepping, as in the PFD bench.
.option noopiter
.csparam supply={vdd}
.csparam cycles={cycles}
.csparam step_max={step_max}

* DRIVERS
* The sources are inverted because each reaches its pin through a kit-sized inverter.
* Ref rises every 4 ns from 1 ns, and div rises lag_k after ref edge k and stays high for
* 1 ns, so its falling edge keeps clear of ref's falling edge at every lag below 0.9 ns.
Vsupply vdd 0 {vdd}
Vrefsrc refsrc 0 pulse({vdd} 0 0.99n 20p 20p 1.98n 4n)
Vdivsrc divsrc 0 pwl(0 {vdd}
+ {0.99e-9+lag_0} {vdd} {1.01e-9+lag_0} 0 {1.99e-9+lag_0} 0 {2.01e-9+lag_0} {vdd}
+ {4.99e-9+lag_1} {vdd} {5.01e-9+lag_1} 0 {5.99e-9+lag_1} 0 {6.01e-9+lag_1} {vdd}
+ {8.99e-9+lag_2} {vdd} {9.01e-9+lag_2} 0 {9.99e-9+lag_2} 0 {10.01e-9+lag_2} {vdd}
+ {12.99e-9+lag_3} {vdd} {13.01e-9+lag_3} 0 {13.99e-9+lag_3} 0 {14.01e-9+lag_3} {vdd}
+ {16.99e-9+lag_4} {vdd} {17.01e-9+lag_4} 0 {17.99e-9+lag_4} 0 {18.01e-9+lag_4} {vdd}
+ {20.99e-9+lag_5} {vdd} {21.01e-9+lag_5} 0 {21.99e-9+lag_5} 0 {22.01e-9+lag_5} {vdd}
+ {24.99e-9+lag_6} {vdd} {25.01e-9+lag_6} 0 {25.99e-9+lag_6} 0 {26.01e-9+lag_6} {vdd}
+ {28.99e-9+lag_7} {vdd} {29.01e-9+lag_7} 0 {29.99e-9+lag_7} 0 {30.01e-9+lag_7} {vdd}
+ {32.99e-9+lag_8} {vdd} {33.01e-9+lag_8} 0 {33.99e-9+lag_8} 0 {34.01e-9+lag_8} {vdd}
+ {36.99e-9+lag_9} {vdd} {37.01e-9+lag_9} 0 {37.99e-9+lag_9} 0 {38.01e-9+lag_9} {vdd}
+ {40.99e-9+lag_10} {vdd} {41.01e-9+lag_10} 0 {41.99e-9+lag_10} 0 {42.01e-9+lag_10} {vdd}
+ {44.99e-9+lag_11} {vdd} {45.01e-9+lag_11} 0 {45.99e-9+lag_11} 0 {46.01e-9+lag_11} {vdd}
+ {48.99e-9+lag_12} {vdd} {49.01e-9+lag_12} 0 {49.99e-9+lag_12} 0 {50.01e-9+lag_12} {vdd}
+ {52.99e-9+lag_13} {vdd} {53.01e-9+lag_13} 0 {53.99e-9+lag_13} 0 {54.01e-9+lag_13} {vdd}
+ {56.99e-9+lag_14} {vdd} {57.01e-9+lag_14} 0 {57.99e-9+lag_14} 0 {58.01e-9+lag_14} {vdd}
+ {60.99e-9+lag_15} {vdd} {61.01e-9+lag_15} 0 {61.99e-9+lag_15} 0 {62.01e-9+lag_15} {vdd}
+ {64.99e-9+lag_16} {vdd} {65.01e-9+lag_16} 0 {65.99e-9+lag_16} 0 {66.01e-9+lag_16} {vdd}
+ {68.99e-9+lag_17} {vdd} {69.01e-9+lag_17} 0 {69.99e-9+lag_17} 0 {70.01e-9+lag_17} {vdd}
+ {72.99e-9+lag_18} {vdd} {73.01e-9+lag_18} 0 {73.99e-9+lag_18} 0 {74.01e-9+lag_18} {vdd}
+ {76.99e-9+lag_19} {vdd} {77.01e-9+lag_19} 0 {77.99e-9+lag_19} 0 {78.01e-9+lag_19} {vdd} )
Vrstsrc rstsrc 0 {vdd}
Xref refsrc ref vdd driver
Xdiv divsrc div vdd driver
Xrst rstsrc rst vdd driver

* PFD AND DETECTOR
Xpfd vdd 0 ref div rst up upb dn dnb pfd
Xdet vdd 0 ref up late droop_det
Xlogic late late_b vdd driver

* PUMP LOAD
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

.control
let tstop = 1.3e-9 + 4e-9*cycles
tran 1p $&tstop 0 $&step_max

* EVERY CYCLE
* Late is read where the logic reads it, at the next ref edge, and must have held a rail
* from 300 ps after the flop's clock up to there.
let half = supply/2
let k = 0
while k < cycles
  let start = 0.5e-9 + 4e-9*k
  let next = start + 4e-9
  meas tran ref_rise when v(ref)=$&half rise=1 td=$&start
  meas tran ref_next when v(ref)=$&half rise=1 td=$&next
  meas tran div_rise when v(div)=$&half rise=1 td=$&start
  meas tran up_fall when v(up)=$&half fall=1 td=$&start
  meas tran clk_rise when v(xdet.clk)=$&half rise=1 td=$&start
  let held = clk_rise + 0.3e-9
  meas tran late_low min v(late) from=$&held to=$&ref_next
  meas tran late_high max v(late) from=$&held to=$&ref_next
  let lag = (div_rise - ref_rise)*1e12
  let fall = (up_fall - ref_rise)*1e12
  let delay = (clk_rise - ref_rise)*1e12
  echo "lag_ps_$&k = $&lag"
  echo "up_fall_ps_$&k = $&fall"
  echo "t_late_ps_$&k = $&delay"
  echo "late_low_v_$&k = $&late_low"
  echo "late_high_v_$&k = $&late_high"
  let k = k + 1
end
echo "supply_v = $&supply"
echo "cycles = $&cycles"
.endc
.end
