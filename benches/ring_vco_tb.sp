* ring VCO frequency, swing and supply current over band codes and vctrl
.include header.spice
.include cells.spice

.param band=15 vctrl=0.35 en=1
.param band_mask=0 vctrl_step=0 vctrl_count=1
.param period_fast=160p period_slow=1000p cycles=10 settle_cycles=4 fit_cycles=5.5 cycle_steps=50
.include params.spice

* KLU factors the matrix with the same steps as Sparse 1.3: a 19-point sweep of band 15 at tt
* took 27.7 s of CPU against 31.2 s, with the same frequencies. Decks with .noise keep Sparse,
* which KLU breaks.
.option klu

.csparam band={band}
.csparam vctrl={vctrl}
.csparam enable={en}
.csparam band_mask={band_mask}
.csparam vctrl_step={vctrl_step}
.csparam vctrl_count={vctrl_count}
.csparam period_fast={period_fast}
.csparam period_slow={period_slow}
.csparam cycles={cycles}
.csparam settle_cycles={settle_cycles}
.csparam fit_cycles={fit_cycles}
.csparam cycle_steps={cycle_steps}
.csparam vdd={vdd}

* SUPPLIES
Vring vdd_ring 0 {vdd}
Vload vdd_load 0 {vdd}

* CONTROL INPUTS
* Every run starts from the parked state under uic, which skips an operating point that the
* parked ring, with stage 1 fighting its park devices, reaches only by gmin stepping.
Ven en_src 0 pulse(0 {vdd*en} 20p 20p 20p 1 2)
Ren en_src en 2k
Vvctrl vctrl_src 0 {vctrl}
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

* PARKED STATE
.ic v(xring.p1)=0 v(xring.n1)={vdd} v(xring.p2)={vdd} v(xring.n2)=0
.ic v(xring.p3)=0 v(xring.n3)={vdd} v(out_p)={vdd} v(out_n)=0
.ic v(en)=0 v(xring.en_b)={vdd}

* BUFFER INPUT
* The input stage of cml2cmos alone, pair, loads and tail mirror, at its 100 uA bias.
Ibuf vdd_load buf_bias 100u
Nbuf_bias buf_bias buf_bias 0 0 nmos_slvt l=20n nfin=8
Nbuf_tail buf_tail buf_bias 0 0 nmos_slvt l=20n nfin=8
Nbuf_p buf_dn out_p buf_tail 0 nmos_slvt l=20n nfin=3
Nbuf_n buf_dp out_n buf_tail 0 nmos_slvt l=20n nfin=3
Rbuf_p vdd_load buf_dp {1.5k*rscale}
Rbuf_n vdd_load buf_dn {1.5k*rscale}

.control
let index = 0
let code = 0
let speeds = vector(vctrl_count + 1) * 0 + 1
let reruns = 0
while code < 32
  let selected = floor(band_mask / 2^code) - 2*floor(band_mask / 2^(code+1))
  if band_mask = 0
    let selected = code = band
  end
  if selected > 0

    * BAND BITS
    let level4 = vdd*(floor(code/16) - 2*floor(code/32))
    let level3 = vdd*(floor(code/8) - 2*floor(code/16))
    let level2 = vdd*(floor(code/4) - 2*floor(code/8))
    let level1 = vdd*(floor(code/2) - 2*floor(code/4))
    let level0 = vdd*(code - 2*floor(code/2))
    alter vband4 dc = $&level4
    alter vband3 dc = $&level3
    alter vband2 dc = $&level2
    alter vband1 dc = $&level1
    alter vband0 dc = $&level0

    * STEP AND LENGTH FROM THE EXPECTED PERIOD
    let period = period_fast * (period_slow / period_fast)^(code / 31)
    let tstop = 20p + cycles * period
    let tmax = period / cycle_steps
    let tsettle = 20p + settle_cycles * period

    let point = 0
    while point < vctrl_count
      let control = vctrl + point * vctrl_step
      alter vvctrl dc = $&control

      * SHORT RUN
      * A run sized for five cycles at the speed that the band before it reached at this point
      * takes the same steps as the full run up to its end, so the figures do not change. The
      * full run follows only where the short one holds fewer than five rising edges after the
      * settling time, each counted from a step that lies wholly after it.
      let speed = speeds[point]
      let tlength = tstop
      let tshort = tsettle + fit_cycles * period / speed
      if enable > 0
        if tshort < tstop
          let tlength = tshort
        end
      end
      tran $&tmax $&tlength 0 $&tmax uic
      if tlength < tstop
        let up = (v(out_p) - v(out_n)) gt 0
        let samples = length(up)
        let late = time gt tsettle
        let rises = mean(up[1,samples-1] * (1 - up[0,samples-2]) * late[0,samples-2]) * (samples-1)
        if rises < 4.5
          let reruns = reruns + 1
          destroy all
          tran $&tmax $&tstop 0 $&tmax uic
        end
      end

      let diff = v(out_p) - v(out_n)
      if enable > 0
        meas tran edge_first when diff=0 rise=1 td=$&tsettle
        meas tran edge_last when diff=0 rise=5 td=$&tsettle
        meas tran diff_high max diff from=$&edge_first to=$&edge_last
        meas tran diff_low min diff from=$&edge_first to=$&edge_last
        meas tran supply avg vring#branch from=$&edge_first to=$&edge_last
        let freq = 4 / (edge_last - edge_first) / 1e9
        let speeds[point] = freq * 1e9 * period
        let swing = diff_high - diff_low
        let current = -supply * 1e6
      else
        let freq = 0
        let swing = diff[length(diff) - 1]
        let current = -vring#branch[length(diff) - 1] * 1e6
      end
      echo "band_$&index = $&code"
      echo "vctrl_$&index = $&control"
      echo "freq_ghz_$&index = $&freq"
      echo "swing_v_$&index = $&swing"
      echo "current_ua_$&index = $&current"
      destroy all
      let index = index + 1
      let point = point + 1
    end
  end
  let code = code + 1
end
echo "points = $&index"
echo "reruns = $&reruns"
.endc

.end
