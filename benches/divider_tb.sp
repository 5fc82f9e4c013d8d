* Prescaler and divider counters, cycles between divided edges
.include header.spice
.include cells.spice
.param freq=4.75g ratio=19 release=1.013n periods=3 cload=0.5f points=50
.include params.spice

* KLU factors the matrix with the same steps as Sparse 1.3: the N = 19 deck at tt took 38.7 s
* of CPU against 40.0 s, with the same counts. Decks with .noise keep Sparse, which KLU breaks.
.option klu
.param pcount={floor(ratio/2)}
.param swallow={ratio-2*pcount}
.param tstop={release+(periods+1)*ratio/freq+0.3n}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}
Vss vss 0 0
Vmid mid 0 {vdd/2}

* RING CLOCK THROUGH A TWO-INVERTER BUFFER
Vclk src 0 pulse(0 {vdd} 0 20p 20p {0.5/freq-20p} {1/freq})
Nbuf1p clkb src vdd vdd pmos_rvt l=20n nfin=3
Nbuf1n clkb src vss vss nmos_rvt l=20n nfin=3
Nbuf2p clk clkb vdd vdd pmos_rvt l=20n nfin=6
Nbuf2n clk clkb vss vss nmos_rvt l=20n nfin=6
Cw_clkb clkb vss {cwire}
Cw_clk clk vss {cwire}

* CONTROL, CAL AND RST RELEASED TOGETHER AS AT CLOSE
Vrst rst_src 0 pwl(0 {vdd} {release} {vdd} {release+20p} 0)
Rrst rst_src rst {1k*rscale}
Vcal cal_src 0 pwl(0 {vdd} {release} {vdd} {release+20p} 0)
Rcal cal_src cal {1k*rscale}
* The divider setting and the cal counter's enables come from the logic through the same source
* impedance as the core deck gives them, with the counter held cleared and disabled as in lock.
Vp3 p3_src 0 {vdd*floor(pcount/8)}
Vp2 p2_src 0 {vdd*(floor(pcount/4)-2*floor(pcount/8))}
Vp1 p1_src 0 {vdd*(floor(pcount/2)-2*floor(pcount/4))}
Vp0 p0_src 0 {vdd*(pcount-2*floor(pcount/2))}
Vs s_src 0 {vdd*swallow}
Ven en_src 0 0
Vclr clr_src 0 {vdd}
Rp3 p3_src p3 {1k*rscale}
Rp2 p2_src p2 {1k*rscale}
Rp1 p1_src p1 {1k*rscale}
Rp0 p0_src p0 {1k*rscale}
Rs s_src s {1k*rscale}
Ren en_src en {1k*rscale}
Rclr clr_src clr {1k*rscale}

* PRESCALER, COUNTERS AND DISABLED CAL COUNTER, AS IN THE CORE
Xpre vdd_dut vss clk mc cal q prescaler23
Xdiv vdd_dut vss q rst p3 p2 p1 p0 s div_clk mc divider
Xcal vdd_dut vss q en clr cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 cal_counter
Cload div_clk vss {cload*cscale}

.csparam release={release}
.csparam freq={freq}
.csparam ratio={ratio}
.csparam periods={periods}
.csparam supply_v={vdd}

* A run of no whole period stops just after the first divided edge, which is all that the
* first-edge runs read, and takes the same steps as a longer run up to there.
.tran {1/(points*freq)} {tstop} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata divider_tb.dat v(mid) v(clk) v(q) v(mc) v(rst) v(div_clk)

* FIRST EDGE
meas tran edge1 when v(div_clk)=v(mid) rise=1 td=$&release
let first_cycles = (edge1 - release) * freq
echo "first_cycles = $&first_cycles"

* WHOLE PERIODS, DUTY AND POWER
if periods > 1
  meas tran edge2 when v(div_clk)=v(mid) rise=2 td=$&release
  meas tran edge3 when v(div_clk)=v(mid) rise=3 td=$&release
  meas tran fall2 when v(div_clk)=v(mid) fall=2 td=$&release
  let cycles_a = (edge2 - edge1) * freq
  let cycles_b = (edge3 - edge2) * freq
  let duty = (fall2 - edge2) / (edge3 - edge2)
  let from = release + 1.5 * ratio / freq
  let to = release + 2.5 * ratio / freq
  meas tran supply avg i(vdut) from=$&from to=$&to
  let power_mw = -supply * supply_v * 1000
  echo "cycles_a = $&cycles_a"
  echo "cycles_b = $&cycles_b"
  echo "duty = $&duty"
  echo "power_mw = $&power_mw"
end
quit
.endc
.end
