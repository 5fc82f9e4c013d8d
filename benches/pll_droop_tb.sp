Cacora closed loop on transistors through a supply droop, with the droop sequence's actions
.include header.spice
.include cells.spice
.include pll_core.sp

* RUN PARAMETERS
.param band_code=8 icp_code=16 p_code=10 s_bit=0 vpre=0.35
.param t_release=10n t_ref=13.9n t_stop=2u t_max=4p
.param ref_period=4n vnode_c1={vpre} c1_kick=0 c2_kick=0
.param pbias_pre=-0.41
.param onset_edge=20 onset_offset=2n droop_depth=0.1 t_fall=5n t_low=100n t_rise=20n
.param droop_en=1 arm_edge=16 count_target=80 after_close=30 follow_limit=100 act_delay=50p
.include params.spice

.option klu

* SUPPLY AND DROOP
* sag carries the droop alone, so every control level below equals the lock deck's up to the
* onset and then follows the supply as the tile's logic would.
.param t_onset={t_ref + onset_edge*ref_period + onset_offset}
Vsag sag 0 pwl(0 0 {t_onset} 0 {t_onset+t_fall} {-droop_depth*vdd} {t_onset+t_fall+t_low} {-droop_depth*vdd}
+ {t_onset+t_fall+t_low+t_rise} 0)
Vdd vdd sag pwl(0 0 200p {vdd})
Vss vss 0 0
Cload clk_out vss 10f

* REFERENCE
Vref ref_unit 0 pulse(0 1 {t_ref-10p} 20p 20p {ref_period/2-20p} {ref_period})
Rref_unit ref_unit 0 1meg
Bref ref_src 0 v = v(ref_unit) * (vdd + v(sag))
Rref ref_src ref_clk 200

* STATIC CONTROL BITS
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}
.func level(b) {b * (vdd + v(sag))}
Bb4 b4_src 0 v = level(bit(band_code, 4))
Bb3 b3_src 0 v = level(bit(band_code, 3))
Bb2 b2_src 0 v = level(bit(band_code, 2))
Bb1 b1_src 0 v = level(bit(band_code, 1))
Bb0 b0_src 0 v = level(bit(band_code, 0))
Rb4 b4_src band4 1k
Rb3 b3_src band3 1k
Rb2 b2_src band2 1k
Rb1 b1_src band1 1k
Rb0 b0_src band0 1k
Bi4 i4_src 0 v = level(bit(icp_code, 4))
Bi3 i3_src 0 v = level(bit(icp_code, 3))
Bi2 i2_src 0 v = level(bit(icp_code, 2))
Bi1 i1_src 0 v = level(bit(icp_code, 1))
Bi0 i0_src 0 v = level(bit(icp_code, 0))
Ri4 i4_src icp4 1k
Ri3 i3_src icp3 1k
Ri2 i2_src icp2 1k
Ri1 i1_src icp1 1k
Ri0 i0_src icp0 1k
Bp3 p3_src 0 v = level(bit(p_code, 3))
Bp2 p2_src 0 v = level(bit(p_code, 2))
Bp1 p1_src 0 v = level(bit(p_code, 1))
Bp0 p0_src 0 v = level(bit(p_code, 0))
Bs s_src 0 v = level(s_bit)
Rp3 p3_src p3 1k
Rp2 p2_src p2 1k
Rp1 p1_src p1 1k
Rp0 p0_src p0 1k
Rs s_src s 1k
Bhold hold_src 0 v = 0
Bsel1 sel1_src 0 v = 0
Bsel0 sel0_src 0 v = level(1)
Bbiasen biasen_src 0 v = level(1)
Rhold hold_src hold 1k
Rsel1 sel1_src sel1 1k
Rsel0 sel0_src sel0 1k
Rbiasen biasen_src bias_en 1k

* DROOP SEQUENCE
* The control section steps these bit sources on the reference edges that the droop sequence
* gives. Each bit is smoothed to a 20 ps edge ahead of its level source, so that trap never
* meets a bare step on a gate node, as it did with ringing on the buffer's edges in the lock
* deck.
Vcal_bit cal_step 0 dc 0
Vcpen_bit cpen_step 0 dc 1
Vcnten_bit cnten_step 0 dc 0
Vcntclr_bit cntclr_step 0 dc 1
Vdivrst_bit divrst_step 0 dc 0
Vdroop_bit droop_step 0 dc 0
Rcal_bit cal_step cal_bit 1k
Rcpen_bit cpen_step cpen_bit 1k
Rcnten_bit cnten_step cnten_bit 1k
Rcntclr_bit cntclr_step cntclr_bit 1k
Rdivrst_bit divrst_step divrst_bit 1k
Rdroop_bit droop_step droop_bit 1k
Ccal_bit cal_bit 0 20f
Ccpen_bit cpen_bit 0 20f
Ccnten_bit cnten_bit 0 20f
Ccntclr_bit cntclr_bit 0 20f
Cdivrst_bit divrst_bit 0 20f
Cdroop_bit droop_bit 0 20f
.ic v(cpen_bit)=1 v(cntclr_bit)=1
Bcal cal_src 0 v = level(v(cal_bit))
Bcpen cpen_src 0 v = level(v(cpen_bit))
Bcnten cnten_src 0 v = level(v(cnten_bit))
Bcntclr cntclr_src 0 v = level(v(cntclr_bit))
Bdroop droop 0 v = level(v(droop_bit))
Rcal cal_src cal 1k
Rcpen cpen_src cp_en 1k
Rcnten cnten_src cnt_en 1k
Rcntclr cntclr_src cnt_clr 1k
Rdroop droop 0 1meg

* SEQUENCED CONTROLS
Vringen ringen_unit 0 pwl(0 0 300p 0 320p 1)
Rringen_unit ringen_unit 0 1meg
Bringen ringen_src 0 v = level(v(ringen_unit))
Vdivrst divrst_unit 0 pwl(0 1 {t_release-10p} 1 {t_release+10p} 0)
Rdivrst_unit divrst_unit 0 1meg
Bdivrst divrst_src 0 v = level(max(v(divrst_unit), v(divrst_bit)))
Rringen ringen_src ring_en 1k
Rdivrst divrst_src div_rst 200

* CORE
Xcore vdd vss ref_clk clk_out div_clk
+ band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 p3 p2 p1 p0 s
+ hold sel1 sel0 cal div_rst cp_en cnt_en cnt_clr bias_en ring_en late
+ cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 pll_core

* PRESET
* As in the lock deck, so the run repeats the lock run's history up to the onset.
.ic v(xcore.vctrl)={vpre-c2_kick} v(xcore.xlf.zero)={vnode_c1-c1_kick} v(xcore.xbias.vref)={vdd/2}
+ v(xcore.xbias.pbias)={pbias_pre}

.option chgtol=1e-15 xmu=0.49
.tran {t_max} {t_stop} 0 {t_max} uic

* SEQUENCE CONSTANTS
.csparam first_edge={t_ref}
.csparam period={ref_period}
.csparam act={act_delay}
.csparam tracking={droop_en}
.csparam arm={arm_edge}
.csparam target={count_target}
.csparam after={after_close}
.csparam limit={follow_limit}

.control
save v(vdd) v(ref_clk) v(div_clk) v(clk_out) v(xcore.vctrl) v(late) v(droop) v(cp_en) v(cal) v(div_rst)
+ v(cnt9) v(cnt8) v(cnt7) v(cnt6) v(cnt5) v(cnt4) v(cnt3) v(cnt2) v(cnt1) v(cnt0)

* EDGE LOOP
* The run pauses act after every reference edge, where the logic's outputs change, reads late
* and the counter there, and steps the bit sources by the rules of the droop sequence. late is
* read after the edge, which is safe because the detector's flop changes it only t_late after
* the edge. Ref edge k crosses mid-supply at first_edge + k*period.
let edge = 0
let frozen = 0
let freeze = -1
let close = -1
let near_once = 0
let reads = 0
let freezes = 0
let done = 0
let stop_edge = 1e9
let at = first_edge + act
stop when time > {$&at}
run
while done = 0
  let n = length(time) - 1
  let half = v(vdd)[n] / 2

  if frozen = 0
    * FREEZE
    if edge ge arm
      if v(late)[n] gt half and tracking = 1
        alter vcpen_bit dc = 0
        alter vdroop_bit dc = 1
        let frozen = 1
        let freeze = edge
        let near_once = 0
        let freezes = freezes + 1
        let stop_edge = 1e9
        echo "freeze on edge $&edge"
      end
    end
  else
    let since = edge - freeze
    if since = 1
      alter vcal_bit dc = 1
      alter vdivrst_bit dc = 1
    end
    if since ge 2
      let phase = since - 2 - 10 * floor((since - 2) / 10)
      * COUNT WINDOW
      if phase = 0
        alter vcntclr_bit dc = 0
        alter vcnten_bit dc = 1
      end
      if phase = 8
        alter vcnten_bit dc = 0
      end
      * READ, THEN CLOSE OR COUNT AGAIN
      if phase = 9
        let count = (v(cnt0)[n] gt half) + 2 * (v(cnt1)[n] gt half) + 4 * (v(cnt2)[n] gt half)
        let count = count + 8 * (v(cnt3)[n] gt half) + 16 * (v(cnt4)[n] gt half) + 32 * (v(cnt5)[n] gt half)
        let count = count + 64 * (v(cnt6)[n] gt half) + 128 * (v(cnt7)[n] gt half)
        let count = count + 256 * (v(cnt8)[n] gt half) + 512 * (v(cnt9)[n] gt half)
        let reads = reads + 1
        echo "read_edge_$&reads = $&edge"
        echo "read_count_$&reads = $&count"
        alter vcntclr_bit dc = 1
        let near = abs(count - target) le 1
        if near_once = 1
          if near = 1
            alter vcpen_bit dc = 1
            alter vcal_bit dc = 0
            alter vdivrst_bit dc = 0
            alter vdroop_bit dc = 0
            let frozen = 0
            let close = edge
            let stop_edge = edge + after
            echo "close on edge $&edge"
          end
        end
        let near_once = near
      end
    end
    if since ge limit
      let done = 1
    end
  end

  if edge ge stop_edge
    let done = 1
  end
  if freeze lt 0
    if edge ge arm + limit
      echo "no freeze by edge $&edge"
      let done = 1
    end
  end
  if done = 0
    * EARLY STOP
    * The logic stops the pump on the falling edge ahead of a freeze, where late has settled.
    if frozen = 0
      if tracking = 1
        if edge ge arm - 1
          let at = first_edge + edge * period + period / 2 + act
          delete all
          stop when time > {$&at}
          resume
          let n = length(time) - 1
          let half = v(vdd)[n] / 2
          if v(late)[n] gt half
            alter vcpen_bit dc = 0
            echo "early stop after edge $&edge"
          end
        end
      end
    end
    let edge = edge + 1
    let at = first_edge + edge * period + act
    delete all
    stop when time > {$&at}
    resume
  end
end

let n = length(time) - 1
let end_time = time[n]
echo "freeze_edge = $&freeze"
echo "close_edge = $&close"
echo "freezes = $&freezes"
echo "reads = $&reads"
echo "last_edge = $&edge"
echo "end_time = $&end_time"
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata droop.txt v(vdd) v(ref_clk) v(div_clk) v(clk_out) v(xcore.vctrl) v(late) v(droop) v(cp_en) v(cal)
+ v(div_rst)
let points = length(time)
print points
.endc
.end
