* ring VCO frequency, swing and supply current over band codes and vctrl
.include header.spice
.include cells.spice

.param band=15 en=1
.param band_mask=0
.param runin_cycles=20 point_cycles=7 cycle_steps=50
.include params.spice

* POINTS
* vctrl_count and vctrl_0, vctrl_1, ..., and period_K, the expected period of each band K that
* runs, as .csparam lines, written by scripts/bench_ring.py into the run folder from its probe;
* benches/ring_vco_points.spice holds one point of band 15 for a run of the deck alone.
.include ring_vco_points.spice

* KLU factors the matrix with the same steps as Sparse 1.3: a 19-point sweep of band 15 at tt
* took 27.7 s of CPU against 31.2 s, with the same frequencies. Decks with .noise keep Sparse,
* which KLU breaks.
.option klu

.csparam band={band}
.csparam enable={en}
.csparam band_mask={band_mask}
.csparam runin_cycles={runin_cycles}
.csparam point_cycles={point_cycles}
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
Vvctrl vctrl_src 0 pwl(0 0 1 0)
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
* ONE STAIRCASE A BAND
* Each band runs once, with vctrl held at its first point for runin_cycles expected periods and
* then stepped through the points. The ring speeds up by about 0.6% over its first 40 cycles
* from the parked state, most of it in the first 20, while a small step of vctrl settles within
* half a nanosecond, so every point is read on a settled ring. Each point takes point_cycles
* periods: a ramp of half a period, one and a half to settle, four measured cycles and one
* spare. The expected period is the band's own at vctrl = 0, its slowest, so four cycles fit at
* every point of a rising curve and end before the next point's ramp. Against 40 periods of
* run-in and three of settling, band 8 at tt and band 0 at ff over the model's grid read within
* 0.04% and 0.07% (lowest at the bottom of the window, where the run-in's speed-up has not
* quite ended) for 22% less CPU time (design note on CI time with the staircase deck).
let index = 0
let code = 0
let count = vctrl_count
let ramp_cycles = 0.5
let settle_cycles = 2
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

    * STAIRCASE FROM THE EXPECTED PERIOD
    let period = period_$&code
    let tmax = period / cycle_steps
    let tfirst = 20p + runin_cycles * period
    let slot = point_cycles * period
    let tstop = tfirst + (count - 1) * slot + (point_cycles - settle_cycles) * period
    * vctrl holds each point from the end of the last one's spare period, ramps to the next
    * and holds it to its own spare period: (0, v0), then (ramp start, v(k-1)), (ramp end, vk).
    let steps = vector(4 * count)
    let steps[0] = 0
    let steps[1] = vctrl_0
    let point = 1
    while point < count
      let before = point - 1
      let tread = tfirst + point * slot
      let steps[4*point - 2] = tread - settle_cycles * period
      let steps[4*point - 1] = vctrl_$&before
      let steps[4*point] = tread - (settle_cycles - ramp_cycles) * period
      let steps[4*point + 1] = vctrl_$&point
      let point = point + 1
    end
    let last = count - 1
    let steps[4*count - 2] = tstop + period
    let steps[4*count - 1] = vctrl_$&last
    alter @vvctrl[pwl] = steps
    tran $&tmax $&tstop 0 $&tmax uic

    let diff = v(out_p) - v(out_n)
    let point = 0
    while point < count
      let control = vctrl_$&point
      let tread = tfirst + point * slot
      if enable > 0
        meas tran edge_first when diff=0 rise=1 td=$&tread
        meas tran edge_last when diff=0 rise=5 td=$&tread
        meas tran diff_high max diff from=$&edge_first to=$&edge_last
        meas tran diff_low min diff from=$&edge_first to=$&edge_last
        meas tran supply avg vring#branch from=$&edge_first to=$&edge_last
        let freq = 4 / (edge_last - edge_first) / 1e9
        let swing = diff_high - diff_low
        let current = -supply * 1e6
      else
        let tend = tread + (point_cycles - settle_cycles) * period
        meas tran swing_end find diff at=$&tend
        meas tran supply_end find vring#branch at=$&tend
        let freq = 0
        let swing = swing_end
        let current = -supply_end * 1e6
      end
      echo "band_$&index = $&code"
      echo "vctrl_$&index = $&control"
      echo "freq_ghz_$&index = $&freq"
      echo "swing_v_$&index = $&swing"
      echo "current_ua_$&index = $&current"
      let index = index + 1
      let point = point + 1
    end
    destroy all
  end
  let code = code + 1
end
echo "points = $&index"
.endc

.end
