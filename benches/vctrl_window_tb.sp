vctrl window bench: thresholds, supply current and kick on vctrl over a slow ramp up and down
.include header.spice
.include cells.spice
.param low_fraction=0.31 high_fraction=0.67 slope=5k fast=100k span=0.045 t_step=2n
.include params.spice

* RAMP SCHEDULE
* Slow across each threshold's span, fast between, with a hold at the middle and at the top.
.param v_low={low_fraction*vdd} v_high={high_fraction*vdd} v_mid={(v_low+v_high)/2}
.param v_begin={v_low-span-0.02} v_end={v_high+span+0.02}
.param slow_time={2*span/slope}
.param t_ramp=3u t1={t_ramp+0.02/fast} t2={t1+slow_time} t3={t2+(v_mid-v_low-span)/fast} t4={t3+2u}
.param t5={t4+(v_high-span-v_mid)/fast} t6={t5+slow_time} t7={t6+0.02/fast} t8={t7+2u}
.param t9={t8+0.02/fast} t10={t9+slow_time} t11={t10+(v_high-v_low-2*span)/fast} t12={t11+slow_time}
.param t13={t12+0.02/fast} t_stop={t13+1u}
* At an output edge the transient can stop on timestep too small, with Newton failing at every
* step down to 1e-20 s. Limits of 3.3 ns and over stopped at the first edge of below, and 2 ns
* and under ran through most cases, so the script lowers t_step after such a stop. The charge
* tolerance and xmu, taken from the loop deck, carried a 20 ns run past three edges instead of one.
.option chgtol=1e-16 xmu=0.49
.csparam supply={vdd}
.csparam t_step={t_step}
.csparam t_ramp={t_ramp}
.csparam t4={t4}
.csparam t8={t8}
.csparam t_stop={t_stop}

* SUPPLY AND ENABLE
* A short run with en low comes first. It starts with every node at 0 V and the supply ramped
* over 100 ns by Eramp, because its operating point at ff, -40 C and 0.665 V ended in NaN. The
* run with en high holds the supply on Eheld and starts from its operating point, because an edge
* on en, or a supply ramp with en high, stopped the transient with a NaN like that of the design
* note on the window bench.
Vstep step 0 pwl(0 0 100n 1)
Vunit unit 0 1
Eramp rail held step 0 {vdd}
Eheld held 0 unit 0 0
Vsupply rail vdd 0
Eenable enable 0 vdd 0 1
Renable enable en 1k

* VCTRL
* The ramp reaches vctrl through the filter's series resistor and loads it with C2, as the
* filter does in lock. A copy of that network without the block gives vctrl undisturbed, and the
* kick is the difference. Across the thresholds vctrl moves at 5 mV/us. At a quarter of that
* slope no threshold moved by more than 0.56 mV (nominal, tt, ss and ff, both supply ends), so
* the comparators' lag shifts each threshold by under 0.75 mV.
Vramp ramp 0 pwl(0 {v_begin} {t_ramp} {v_begin} {t1} {v_low-span} {t2} {v_low+span} {t3} {v_mid} {t4} {v_mid}
+ {t5} {v_high-span} {t6} {v_high+span} {t7} {v_end} {t8} {v_end} {t9} {v_high+span} {t10} {v_high-span}
+ {t11} {v_low+span} {t12} {v_low-span} {t13} {v_begin})
Rsource ramp vctrl {5.36k*rscale}
Cfilter vctrl 0 {0.68p*cscale}
Rfree ramp vfree {5.36k*rscale}
Cfree vfree 0 {0.68p*cscale}

* BLOCK AND FLOP LOADS
Xwindow vdd 0 en vctrl above below vctrl_window
Cabove above 0 0.56f $ D pin of the kit's DFFHQNx1
Cbelow below 0 0.56f $ D pin of the kit's DFFHQNx1

.control
* DISABLED
alter eenable gain=0
tran 1n $&t_ramp 0 $&t_step uic
let off_from = t_ramp - 1u
let current = i(vsupply)
meas tran off_current avg current from=$&off_from to=$&t_ramp
meas tran above_off max v(above) from=$&off_from to=$&t_ramp
meas tran below_off max v(below) from=$&off_from to=$&t_ramp
let off_na = off_current*1e9
set off_na = "$&off_na"
set above_off = "$&above_off"
set below_off = "$&below_off"

* ENABLED
alter eenable gain=1
alter eramp gain=0
alter eheld gain=$&supply
tran 1n $&t_stop 0 $&t_step
let half = supply/2
let current = i(vsupply)
let kick = abs(v(vctrl)-v(vfree))

* THRESHOLDS
meas tran above_rise_v find v(vctrl) when v(above)=$&half rise=1 td=$&t_ramp
meas tran above_fall_v find v(vctrl) when v(above)=$&half fall=1 td=$&t_ramp
meas tran below_fall_v find v(vctrl) when v(below)=$&half fall=1 td=$&t_ramp
meas tran below_rise_v find v(vctrl) when v(below)=$&half rise=1 td=$&t_ramp
meas tran above_rise_t when v(above)=$&half rise=1 td=$&t_ramp
meas tran above_fall_t when v(above)=$&half fall=1 td=$&t_ramp
meas tran below_fall_t when v(below)=$&half fall=1 td=$&t_ramp
meas tran below_rise_t when v(below)=$&half rise=1 td=$&t_ramp

* NO CHATTER
meas tran above_rise_last when v(above)=$&half rise=last td=$&t_ramp
meas tran above_fall_last when v(above)=$&half fall=last td=$&t_ramp
meas tran below_fall_last when v(below)=$&half fall=last td=$&t_ramp
meas tran below_rise_last when v(below)=$&half rise=last td=$&t_ramp
let extra_edges_ns = (abs(above_rise_last-above_rise_t)+abs(above_fall_last-above_fall_t)+abs(below_fall_last-below_fall_t)+abs(below_rise_last-below_rise_t))*1e9

* SUPPLY CURRENT
* Each average is taken over the last microsecond of a hold, below, between and above the thresholds.
let low_from = t_ramp - 1u
let mid_from = t4 - 1u
let high_from = t8 - 1u
meas tran current_low avg current from=$&low_from to=$&t_ramp
meas tran current_mid avg current from=$&mid_from to=$&t4
meas tran current_high avg current from=$&high_from to=$&t8

* KICK
* Each toggle's window starts 100 ns ahead of the output's edge, where the first stage turns.
let k_from = above_rise_t - 100n
let k_to = above_rise_t + 100n
meas tran kick_above_rise max kick from=$&k_from to=$&k_to
let k_from = above_fall_t - 100n
let k_to = above_fall_t + 100n
meas tran kick_above_fall max kick from=$&k_from to=$&k_to
let k_from = below_fall_t - 100n
let k_to = below_fall_t + 100n
meas tran kick_below_fall max kick from=$&k_from to=$&k_to
let k_from = below_rise_t - 100n
let k_to = below_rise_t + 100n
meas tran kick_below_rise max kick from=$&k_from to=$&k_to

* FIGURES
let low_ua = current_low*1e6
let mid_ua = current_mid*1e6
let high_ua = current_high*1e6
let k1 = kick_above_rise*1e3
let k2 = kick_above_fall*1e3
let k3 = kick_below_fall*1e3
let k4 = kick_below_rise*1e3
echo "supply_v = $&supply"
echo "above_rise_v = $&above_rise_v"
echo "above_fall_v = $&above_fall_v"
echo "below_fall_v = $&below_fall_v"
echo "below_rise_v = $&below_rise_v"
echo "extra_edges_ns = $&extra_edges_ns"
echo "current_low_ua = $&low_ua"
echo "current_mid_ua = $&mid_ua"
echo "current_high_ua = $&high_ua"
echo "off_current_na = $off_na"
echo "above_off_v = $above_off"
echo "below_off_v = $below_off"
echo "kick_above_rise_mv = $&k1"
echo "kick_above_fall_mv = $&k2"
echo "kick_below_fall_mv = $&k3"
echo "kick_below_rise_mv = $&k4"
.endc
.end
