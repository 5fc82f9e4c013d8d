* ring VCO device noise into the eight stage outputs held at one point of the cycle
.include header.spice
.include cells.spice

.param band=7 vctrl=0.371
.param v_out_p=0 v_out_n=0 v_p1=0 v_n1=0 v_p2=0 v_n2=0 v_p3=0 v_n3=0
.param h_out_p=0 h_out_n=0 h_p1=0 h_n1=0 h_p2=0 h_n2=0 h_p3=0 h_n3=0
.param noise_start=1k noise_stop=10g noise_points=10 probe_freq=1g noise_runs=1 op_start=0
.include params.spice

.csparam noise_start={noise_start}
.csparam noise_stop={noise_stop}
.csparam noise_points={noise_points}
.csparam probe_freq={probe_freq}
.csparam noise_runs={noise_runs}
.csparam op_start={op_start}

* SUPPLIES
Vring vdd_ring 0 {vdd}
Vload vdd_load 0 {vdd}

* CONTROL INPUTS
* The bench's own source resistors are kept silent, because their noise on vctrl and the band
* bits belongs to the loop filter and the logic, which the jitter estimate counts apart.
Ven en_src 0 {vdd}
Ren en_src en 2k noisy=0
Vvctrl vctrl_src 0 {vctrl} ac 1
Rvctrl vctrl_src vctrl 1k noisy=0
Vband4 band4_src 0 {vdd*(floor(band/16) - 2*floor(band/32))}
Vband3 band3_src 0 {vdd*(floor(band/8) - 2*floor(band/16))}
Vband2 band2_src 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vband1 band1_src 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vband0 band0_src 0 {vdd*(band - 2*floor(band/2))}
Rband4 band4_src band4 1k noisy=0
Rband3 band3_src band3 1k noisy=0
Rband2 band2_src band2 1k noisy=0
Rband1 band1_src band1 1k noisy=0
Rband0 band0_src band0 1k noisy=0

* RING
Xring vdd_ring 0 en vctrl band4 band3 band2 band1 band0 out_p out_n ring_vco

* BUFFER INPUT
Ibuf vdd_load buf_bias 100u
Nbuf_bias buf_bias buf_bias 0 0 nmos_slvt l=20n nfin=8
Nbuf_tail buf_tail buf_bias 0 0 nmos_slvt l=20n nfin=8
Nbuf_p buf_dn out_p buf_tail 0 nmos_slvt l=20n nfin=3
Nbuf_n buf_dp out_n buf_tail 0 nmos_slvt l=20n nfin=3
Rbuf_p vdd_load buf_dp {1.5k*rscale}
Rbuf_n vdd_load buf_dn {1.5k*rscale}

* FROZEN STAGE OUTPUTS
* Each clamp takes the noise current that the devices push into its node, and a 1 ohm
* transresistance turns that current into the voltage that .noise reports.
Vc_out_p out_p 0 {v_out_p}
Vc_out_n out_n 0 {v_out_n}
Vc_p1 xring.p1 0 {v_p1}
Vc_n1 xring.n1 0 {v_n1}
Vc_p2 xring.p2 0 {v_p2}
Vc_n2 xring.n2 0 {v_n2}
Vc_p3 xring.p3 0 {v_p3}
Vc_n3 xring.n3 0 {v_n3}
Hi_out_p i_out_p 0 Vc_out_p 1
Hi_out_n i_out_n 0 Vc_out_n 1
Hi_p1 i_p1 0 Vc_p1 1
Hi_n1 i_n1 0 Vc_n1 1
Hi_p2 i_p2 0 Vc_p2 1
Hi_n2 i_n2 0 Vc_n2 1
Hi_p3 i_p3 0 Vc_p3 1
Hi_n3 i_n3 0 Vc_n3 1

* SENSITIVITY-WEIGHTED SUM
Hw_out_p w1 0 Vc_out_p {h_out_p}
Hw_out_n w2 w1 Vc_out_n {h_out_n}
Hw_p1 w3 w2 Vc_p1 {h_p1}
Hw_n1 w4 w3 Vc_n1 {h_n1}
Hw_p2 w5 w4 Vc_p2 {h_p2}
Hw_n2 w6 w5 Vc_n2 {h_n2}
Hw_p3 w7 w6 Vc_p3 {h_p3}
Hw_n3 phase_rate w7 Vc_n3 {h_n3}

* OPTIONS
* KLU refuses .noise. Without the 1 GOhm shunt the ff operating points failed after gmin and
* source stepping, at eight minutes a frozen point, and the shunt moves the tt spectra by less
* than 0.01%.
.option sparse
.option rshunt=1e9

* BUFFER START
* The nodeset starts the buffer input near its bias. Without it Newton accepted some frozen
* points at -40 C with buf_tail near 1e23 V, where BSIM-CMG gives zero conductance and the
* relative tolerance is met, so the script also checks every node against the rails.
.nodeset v(buf_bias)=0.4 v(buf_tail)=0.1 v(buf_dp)={vdd} v(buf_dn)={vdd}
* The equalizers' inner nodes, between each limiter and its equalizer, start at mid-rail for
* the same reason: with a 0.80 fF fixed load, band 9 at 0.33 V at tt was accepted with
* xs1.nel_n's inner node at -2.2 kV, and with these nodesets it ran through.
.nodeset v(xring.xs1.eqs_p)={vdd/2} v(xring.xs1.eqs_n)={vdd/2} v(xring.xs1.eql_p)={vdd/2} v(xring.xs1.eql_n)={vdd/2} v(xring.xs1.eqr_p)={vdd/2} v(xring.xs1.eqr_n)={vdd/2}
.nodeset v(xring.xs2.eqs_p)={vdd/2} v(xring.xs2.eqs_n)={vdd/2} v(xring.xs2.eql_p)={vdd/2} v(xring.xs2.eql_n)={vdd/2} v(xring.xs2.eqr_p)={vdd/2} v(xring.xs2.eqr_n)={vdd/2}
.nodeset v(xring.xs3.eqs_p)={vdd/2} v(xring.xs3.eqs_n)={vdd/2} v(xring.xs3.eql_p)={vdd/2} v(xring.xs3.eql_n)={vdd/2} v(xring.xs3.eqr_p)={vdd/2} v(xring.xs3.eqr_n)={vdd/2}
.nodeset v(xring.xs4.eqs_p)={vdd/2} v(xring.xs4.eqs_n)={vdd/2} v(xring.xs4.eql_p)={vdd/2} v(xring.xs4.eql_n)={vdd/2} v(xring.xs4.eqr_p)={vdd/2} v(xring.xs4.eqr_n)={vdd/2}
* vctrl and en start at their sources' values: at ff, 0.665 V and -40 C (make crossings on
* commit d6d8ea7) band 15 at 0.329 V was accepted with vctrl at -15 kV, the equalizers' inner
* nodes at -7 kV and 15 A through Rvctrl; with these two it ran through, and the other 127
* frozen points at four ss and ff points of those crossings moved by 14 uV or less.
.nodeset v(vctrl)={vctrl} v(en)={vdd}
* At ss, 0.665 V and -40 C (make crossings on commit bf82fb5) points 8 and 28 still ran away,
* vctrl to -5.8 kV and the devices' thermal nodes to -2.7 kV, from Newton's first iterations.
* noopiter starts the operating point with gmin stepping: both points then lay between the
* rails, and 86 other frozen points at three ss points of those crossings moved by 38 uV or less.
.option noopiter

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* SECOND START
* With op_start = 1 every operating point goes to source stepping in place of gmin stepping.
* The script runs a frozen point again this way when its first operating point lies off the
* rails, since each start has left some frozen point at kilovolts that the other solved.
if op_start > 0
  option gminsteps=0
end
op
wrdata op_nodes.dat all
let supply_current = -i(vring)
echo "supply_current = $&supply_current"

* NODE CAPACITANCE
alter @vc_out_p[acmag] = 1
alter @vvctrl[acmag] = 0
ac lin 1 $&probe_freq $&probe_freq
let node_cap = -imag(i(vc_out_p)) / (2*pi*probe_freq)
echo "node_cap_out_p = $&node_cap"
alter @vc_out_p[acmag] = 0
alter @vvctrl[acmag] = 1

* NOISE INTO EACH NODE
* With noise_runs = 0 the deck stops after the capacitance probe.
if noise_runs > 0
  foreach node i_out_p i_out_n i_p1 i_n1 i_p2 i_n2 i_p3 i_n3 phase_rate
    noise v($node) vvctrl dec $&noise_points $&noise_start $&noise_stop
    setplot noise1
    wrdata noise_{$node}.dat onoise_spectrum
    destroy all
  end

  * FLICKER OF EACH DEVICE
  * One point with every generator listed, so the flicker of a device that reaches two nodes
  * can be summed with its sign.
  foreach node i_out_p i_out_n i_p1 i_n1 i_p2 i_n2 i_p3 i_n3 phase_rate
    noise v($node) vvctrl lin 1 $&noise_start $&noise_start 1
    setplot noise1
    wrdata parts_{$node}.dat all
    destroy all
  end
end
echo "noise_done = $&noise_runs"
.endc

.end
