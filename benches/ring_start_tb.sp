* ring VCO start-up from balanced nodes, both ends of the control window
.include header.spice
.include cells.spice

.param band_low=0 band_high=31 vctrl_low=0.2 vctrl_high={vdd-0.2}
.param imbalance=3m en_high=0
.param period_fast=160p period_slow=1000p cycles=20 late_cycles=6 cycle_steps=36
.include params.spice

.csparam band_low={band_low}
.csparam band_high={band_high}
.csparam vctrl_low={vctrl_low}
.csparam vctrl_high={vctrl_high}
.csparam imbalance={imbalance}
.csparam period_fast={period_fast}
.csparam period_slow={period_slow}
.csparam cycles={cycles}
.csparam late_cycles={late_cycles}
.csparam cycle_steps={cycle_steps}
.csparam vdd={vdd}

* SUPPLIES
Vring vdd_ring 0 {vdd}
Vload vdd_load 0 {vdd}

* CONTROL INPUTS
* With en_high = 1 the enable is already high at t = 0, so nothing parks the ring and only the
* offsets below break the symmetry. With en_high = 0 the enable rises at 10 ps with a 20 ps edge.
Ven en_src 0 pulse({vdd*en_high} {vdd} 10p 20p 20p 1 2)
Ren en_src en 2k
Vvctrl vctrl_src 0 {vctrl_low}
Rvctrl vctrl_src vctrl 1k
Vband4 band4_src 0 0
Vband3 band3_src 0 0
Vband2 band2_src 0 0
Vband1 band1_src 0 0
Vband0 band0_src 0 0
Rband4 band4_src band4 1k
Rband3 band3_src band3 1k
Rband2 band2_src band2 1k
Rband1 band1_src band1 1k
Rband0 band0_src band0 1k

* RING
Xring vdd_ring 0 en vctrl band4 band3 band2 band1 band0 out_p out_n ring_vco

* BUFFER INPUT
* The input stage of cml2cmos alone, pair, loads and tail mirror, at its 100 uA bias.
Ibuf vdd_load buf_bias 100u
Nbuf_bias buf_bias buf_bias 0 0 nmos_slvt l=20n nfin=8
Nbuf_tail buf_tail buf_bias 0 0 nmos_slvt l=20n nfin=8
Nbuf_p buf_dn out_p buf_tail 0 nmos_slvt l=20n nfin=3
Nbuf_n buf_dp out_n buf_tail 0 nmos_slvt l=20n nfin=3
Rbuf_p vdd_load buf_dp {1.5k*rscale}
Rbuf_n vdd_load buf_dn {1.5k*rscale}

* BALANCED START
* Every ring node starts within a few mV of vdd/2, with offsets of both signs.
.ic v(xring.p1)={vdd/2+imbalance} v(xring.n1)={vdd/2-imbalance}
.ic v(xring.p2)={vdd/2-imbalance} v(xring.n2)={vdd/2+2*imbalance}
.ic v(xring.p3)={vdd/2+2*imbalance} v(xring.n3)={vdd/2-imbalance}
.ic v(out_p)={vdd/2-2*imbalance} v(out_n)={vdd/2+imbalance}
.ic v(en)={vdd*en_high} v(xring.en_b)={vdd*(1-en_high)}

.control
let base_imbalance = imbalance
let case = 0
let mode = 0
while mode < 4
  let start = floor(mode / 2)
  let sign = 1 - 2*(mode - 2*floor(mode / 2))
  let offset = sign * base_imbalance
  alterparam en_high = $&start
  alterparam imbalance = $&offset
  reset

  let corner_band = 0
  while corner_band < 2
    let code = band_low + corner_band * (band_high - band_low)
    let level4 = vdd*(floor(code/16) - 2*floor(code/32))
    let level3 = vdd*(floor(code/8) - 2*floor(code/16))
    let level2 = vdd*(floor(code/4) - 2*floor(code/8))
    let level1 = vdd*(floor(code/2) - 2*floor(code/4))
    let level0 = vdd*(code - 2*floor(code/2))
    let period = period_fast * (period_slow / period_fast)^(code / 31)
    let tstop = cycles * period
    let tmax = period / cycle_steps
    let late = (cycles - late_cycles) * period
    let middle = (cycles - late_cycles / 2) * period

    let side = 0
    while side < 2
      let control = vctrl_low + side * (vctrl_high - vctrl_low)
      alter vband4 dc = $&level4
      alter vband3 dc = $&level3
      alter vband2 dc = $&level2
      alter vband1 dc = $&level1
      alter vband0 dc = $&level0
      alter vvctrl dc = $&control
      tran $&tmax $&tstop 0 $&tmax uic
      let diff = v(out_p) - v(out_n)
      meas tran early_high max diff from=$&late to=$&middle
      meas tran early_low min diff from=$&late to=$&middle
      meas tran final_high max diff from=$&middle to=$&tstop
      meas tran final_low min diff from=$&middle to=$&tstop
      echo "band_$&case = $&code"
      echo "vctrl_$&case = $&control"
      echo "en_high_$&case = $&start"
      echo "imbalance_$&case = $&offset"
      echo "early_high_$&case = $&early_high"
      echo "early_low_$&case = $&early_low"
      echo "final_high_$&case = $&final_high"
      echo "final_low_$&case = $&final_low"
      destroy all
      let case = case + 1
      let side = side + 1
    end
    let corner_band = corner_band + 1
  end
  let mode = mode + 1
end
echo "cases = $&case"
.endc

.end
