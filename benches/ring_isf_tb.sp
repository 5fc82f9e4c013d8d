* ring VCO impulse sensitivity from charge kicks in one settled run
.include header.spice
.include cells.spice

.param band=7 vctrl=0.371
.param probe_stop=6n probe_step=2p probe_settle=3n
.param settle_cycles=30 floor_windows=4 kicks=32 kick_spacing=7 cycle_steps=200
.param kick_charge=60e-18 kick_edge=0.5p kick_flat=1p kick_outer=1 kick_inner=0
.param kick_slots=32 kick_offset=0
.include params.spice

.csparam band={band}
.csparam vctrl={vctrl}
.csparam probe_stop={probe_stop}
.csparam probe_step={probe_step}
.csparam probe_settle={probe_settle}
.csparam settle_cycles={settle_cycles}
.csparam floor_windows={floor_windows}
.csparam kicks={kicks}
.csparam kick_spacing={kick_spacing}
.csparam cycle_steps={cycle_steps}
.csparam kick_charge={kick_charge}
.csparam kick_edge={kick_edge}
.csparam kick_flat={kick_flat}
.csparam kick_outer={kick_outer}
.csparam kick_inner={kick_inner}
.csparam kick_slots={kick_slots}
.csparam kick_offset={kick_offset}
.csparam vdd={vdd}

* SUPPLIES
Vring vdd_ring 0 {vdd}
Vload vdd_load 0 {vdd}

* CONTROL INPUTS
Ven en_src 0 pulse(0 {vdd} 20p 20p 20p 1 2)
Ren en_src en 2k
Vvctrl vctrl_src 0 {vctrl}
Rvctrl vctrl_src vctrl 1k
Vband4 band4_src 0 {vdd*(floor(band/16) - 2*floor(band/32))}
Vband3 band3_src 0 {vdd*(floor(band/8) - 2*floor(band/16))}
Vband2 band2_src 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vband1 band1_src 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vband0 band0_src 0 {vdd*(band - 2*floor(band/2))}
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
Ibuf vdd_load buf_bias 100u
Nbuf_bias buf_bias buf_bias 0 0 nmos_slvt l=20n nfin=8
Nbuf_tail buf_tail buf_bias 0 0 nmos_slvt l=20n nfin=8
Nbuf_p buf_dn out_p buf_tail 0 nmos_slvt l=20n nfin=3
Nbuf_n buf_dp out_n buf_tail 0 nmos_slvt l=20n nfin=3
Rbuf_p vdd_load buf_dp {1.5k*rscale}
Rbuf_n vdd_load buf_dn {1.5k*rscale}

* KICKS
* Both sources are idle until the control block sets their trains from the probed period.
Ikick_outer 0 out_p pulse(0 0 1 {kick_edge} {kick_edge} {kick_flat} 2)
Ikick_inner 0 xring.p1 pulse(0 0 1 {kick_edge} {kick_edge} {kick_flat} 2)

.control
* PROBE
* The period comes from four cycles after probe_settle, so a ring below about 1.7 GHz needs a
* longer probe_stop.
tran $&probe_step $&probe_stop 0 $&probe_step uic
let diff = v(out_p) - v(out_n)
meas tran probe_first when diff=0 rise=1 td=$&probe_settle
meas tran probe_last when diff=0 rise=5 td=$&probe_settle
let probe_period = (probe_last - probe_first) / 4
set probe_plot = $curplot
setplot const
let period = {$probe_plot}.probe_period
destroy all

* KICK TRAINS
* Each kick of a train lands 1/kick_slots of a cycle later in the ring's phase than the one
* before. With both nodes kicked, the two trains interleave. A run that takes the kicks from
* slot kick_offset on starts them that share of a cycle later, so runs side by side cover the
* cycle between them.
let trains = kick_outer + kick_inner
let spacing = kick_spacing * period + period / (kick_slots * trains)
let train_period = trains * spacing
let kick_start = 20p + settle_cycles * period + floor_windows * spacing + kick_offset * period / kick_slots
let current = kick_charge / (kick_flat + kick_edge)
let outer_current = current * kick_outer
let inner_current = current * kick_inner
let inner_start = kick_start + kick_outer * spacing
alter @ikick_outer[pulse] = [ 0 $&outer_current $&kick_start $&kick_edge $&kick_edge $&kick_flat $&train_period ]
alter @ikick_inner[pulse] = [ 0 $&inner_current $&inner_start $&kick_edge $&kick_edge $&kick_flat $&train_period ]

* SETTLED RUN
let tmax = period / cycle_steps
let tstop = kick_start + kicks * trains * spacing + period
tran $&tmax $&tstop 0 $&tmax uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ring_isf_wave.dat v(out_p) v(out_n) v(xring.p1) v(xring.n1) v(xring.p2) v(xring.n2) v(xring.p3) v(xring.n3)

let kick_center = kick_start + kick_edge + kick_flat / 2
echo "period = $&period"
echo "kick_spacing_s = $&spacing"
echo "kick_first = $&kick_center"
echo "kick_current = $&current"
echo "kick_trains = $&trains"
echo "tstop = $&tstop"
.endc

.end
