.subckt ring_vco_stage vdd vss en en_b vctrl in_p in_n skew_p skew_n out_p out_n band4 band3 band2 band1 band0

* DELAY CELL
Nn_p out_p in_p vss vss nmos_rvt l=40n nfin=12 $ pull-down from stage i-1, 2x length for flicker, width for white noise
Nn_n out_n in_n vss vss nmos_rvt l=40n nfin=12 $ pull-down from stage i-1, 2x length for flicker, width for white noise
Np_p out_p skew_n vdd vdd pmos_rvt l=40n nfin=12 $ pull-up from stage i-2, matched to the pull-down
Np_n out_n skew_p vdd vdd pmos_rvt l=40n nfin=12 $ pull-up from stage i-2, matched to the pull-down

* EQUALIZERS
* Three pairs with staggered thresholds, so their sum tunes near linearly over the window. Each
* equalizer sits behind a PMOS limiter with its gate at vss, which passes current from the high
* output and caps the pair's conductance at a share of the ring's own drive: the ring stays below
* the conductance at which its frequency peaks (about a quarter of its supply current in mS at
* every corner) up to vctrl = vdd, with no resistor that spreads against the transistors. The
* limiters' gates sit on a rail and the equalizers are short and narrow, so the gate charge that
* a rising vctrl adds to the outputs stays small against the conductance it adds.
Nls_p out_p vss eqs_p vdd pmos_rvt l=120n nfin=1 $ long: the slvt pair saturates first and least
Nes_p eqs_p vctrl out_n vss nmos_slvt l=20n nfin=2 $ slvt, turns on at the bottom of the window
Nls_n out_n vss eqs_n vdd pmos_rvt l=120n nfin=1 $ long: the slvt pair saturates first and least
Nes_n eqs_n vctrl out_p vss nmos_slvt l=20n nfin=2 $ slvt, turns on at the bottom of the window
Nll_p out_p vss eql_p vdd pmos_rvt l=80n nfin=1 $ caps the lvt pair above the slvt one
Nel_p eql_p vctrl out_n vss nmos_lvt l=20n nfin=2 $ lvt, carries the middle of the window
Nll_n out_n vss eql_n vdd pmos_rvt l=80n nfin=1 $ caps the lvt pair above the slvt one
Nel_n eql_n vctrl out_p vss nmos_lvt l=20n nfin=2 $ lvt, carries the middle of the window
Nlr_p out_p vss eqr_p vdd pmos_rvt l=20n nfin=1 $ shortest limiter: the rvt pair carries the top
Ner_p eqr_p vctrl out_n vss nmos_rvt l=20n nfin=2 $ rvt, turns on in the upper half of the window
Nlr_n out_n vss eqr_n vdd pmos_rvt l=20n nfin=1 $ shortest limiter: the rvt pair carries the top
Ner_n eqr_n vctrl out_p vss nmos_rvt l=20n nfin=2 $ rvt, turns on in the upper half of the window

* CROSS-COUPLED PAIR
Nx_p out_p out_n vss vss nmos_rvt l=20n nfin=8 $ 2/3 of the pull-down, wins over a common-mode ring without latching
Nx_n out_n out_p vss vss nmos_rvt l=20n nfin=8 $ 2/3 of the pull-down, wins over a common-mode ring without latching

* PARK
Nk_p out_p en_b vss vss nmos_rvt l=20n nfin=8 $ half the length of the pull-up it overrides
Nk_n out_n en vdd vdd pmos_rvt l=20n nfin=8 $ half the length of the pull-down it overrides
Nkd_p out_p vdd vdd vdd pmos_rvt l=20n nfin=8 $ off, same drain load as Nk_n
Nkd_n out_n vss vss vss nmos_rvt l=20n nfin=8 $ off, same drain load as Nk_p

* FIXED LOAD
Cf_p out_p vss {0.80f*cscale} $ band 0 reaches 5.99 GHz at ss with 0.3 fF wires, so band 1 holds 5.0 GHz
Cf_n out_n vss {0.80f*cscale} $ band 0 reaches 5.99 GHz at ss with 0.3 fF wires, so band 1 holds 5.0 GHz

* BAND CAPACITORS
* Bit 4 adds the top capacitor and widens bits 0 to 3 through a second bank in series with
* their switches, so the steps above band 16 are about the same share of the frequency as
* those below it. The weights were fitted to band tables at tt, ss and ff, so that the carries
* into bands 1, 2, 4, 8 and 16 are no larger than the other steps. They run above binary
* because each step has to grow with the load it is added to.
* Every bottom node carries a wire load that band 0 sees in series with its capacitor. The
* fixed load is therefore kept small, and the bank reaches the slow end with more switched
* capacitance, so band 0 still holds the top of the range with the wire loads doubled.
Cb0_p out_p lo0_p {0.976f*cscale} $ bit 0 below band 16
Nsw0_p lo0_p band0 vss vss nmos_rvt l=20n nfin=4 $ RC under 8 ps with bit 0 and its extra
Cb1_p out_p lo1_p {1.986f*cscale} $ bit 1 below band 16
Nsw1_p lo1_p band1 vss vss nmos_rvt l=20n nfin=4 $ RC under 8 ps with bit 1 and its extra
Cb2_p out_p lo2_p {3.755f*cscale} $ bit 2 below band 16
Nsw2_p lo2_p band2 vss vss nmos_rvt l=20n nfin=9 $ RC under 8 ps with bit 2 and its extra
Cb3_p out_p lo3_p {7.26f*cscale} $ bit 3 below band 16
Nsw3_p lo3_p band3 vss vss nmos_rvt l=20n nfin=19 $ RC under 8 ps with bit 3 and its extra
Ce0_p out_p hi0_p {1.604f*cscale} $ widens bit 0 from band 16 up
Nse0_p hi0_p band4 lo0_p vss nmos_rvt l=20n nfin=4 $ in series with Nsw0_p, sized like it
Ce1_p out_p hi1_p {3.175f*cscale} $ widens bit 1 from band 16 up
Nse1_p hi1_p band4 lo1_p vss nmos_rvt l=20n nfin=4 $ in series with Nsw1_p, sized like it
Ce2_p out_p hi2_p {6.47f*cscale} $ widens bit 2 from band 16 up
Nse2_p hi2_p band4 lo2_p vss nmos_rvt l=20n nfin=9 $ in series with Nsw2_p, sized like it
Ce3_p out_p hi3_p {13.46f*cscale} $ widens bit 3 from band 16 up
Nse3_p hi3_p band4 lo3_p vss nmos_rvt l=20n nfin=15 $ in series with Nsw3_p, sized like it
Cm_p out_p msb_p {14.73f*cscale} $ bit 4, one band step above band 15
Nsm_p msb_p band4 vss vss nmos_rvt l=20n nfin=16 $ RC under 8 ps, as the other switches

Cb0_n out_n lo0_n {0.976f*cscale} $ bit 0 below band 16
Nsw0_n lo0_n band0 vss vss nmos_rvt l=20n nfin=4 $ RC under 8 ps with bit 0 and its extra
Cb1_n out_n lo1_n {1.986f*cscale} $ bit 1 below band 16
Nsw1_n lo1_n band1 vss vss nmos_rvt l=20n nfin=4 $ RC under 8 ps with bit 1 and its extra
Cb2_n out_n lo2_n {3.755f*cscale} $ bit 2 below band 16
Nsw2_n lo2_n band2 vss vss nmos_rvt l=20n nfin=9 $ RC under 8 ps with bit 2 and its extra
Cb3_n out_n lo3_n {7.26f*cscale} $ bit 3 below band 16
Nsw3_n lo3_n band3 vss vss nmos_rvt l=20n nfin=19 $ RC under 8 ps with bit 3 and its extra
Ce0_n out_n hi0_n {1.604f*cscale} $ widens bit 0 from band 16 up
Nse0_n hi0_n band4 lo0_n vss nmos_rvt l=20n nfin=4 $ in series with Nsw0_n, sized like it
Ce1_n out_n hi1_n {3.175f*cscale} $ widens bit 1 from band 16 up
Nse1_n hi1_n band4 lo1_n vss nmos_rvt l=20n nfin=4 $ in series with Nsw1_n, sized like it
Ce2_n out_n hi2_n {6.47f*cscale} $ widens bit 2 from band 16 up
Nse2_n hi2_n band4 lo2_n vss nmos_rvt l=20n nfin=9 $ in series with Nsw2_n, sized like it
Ce3_n out_n hi3_n {13.46f*cscale} $ widens bit 3 from band 16 up
Nse3_n hi3_n band4 lo3_n vss nmos_rvt l=20n nfin=15 $ in series with Nsw3_n, sized like it
Cm_n out_n msb_n {14.73f*cscale} $ bit 4, one band step above band 15
Nsm_n msb_n band4 vss vss nmos_rvt l=20n nfin=16 $ RC under 8 ps, as the other switches

* WIRE LOADS
Cw_out_p out_p vss {cwire}
Cw_out_n out_n vss {cwire}
Cw_eqs_p eqs_p vss {cwire}
Cw_eqs_n eqs_n vss {cwire}
Cw_eql_p eql_p vss {cwire}
Cw_eql_n eql_n vss {cwire}
Cw_eqr_p eqr_p vss {cwire}
Cw_eqr_n eqr_n vss {cwire}
Cw_lo0_p lo0_p vss {cwire}
Cw_lo1_p lo1_p vss {cwire}
Cw_lo2_p lo2_p vss {cwire}
Cw_lo3_p lo3_p vss {cwire}
Cw_hi0_p hi0_p vss {cwire}
Cw_hi1_p hi1_p vss {cwire}
Cw_hi2_p hi2_p vss {cwire}
Cw_hi3_p hi3_p vss {cwire}
Cw_lo0_n lo0_n vss {cwire}
Cw_lo1_n lo1_n vss {cwire}
Cw_lo2_n lo2_n vss {cwire}
Cw_lo3_n lo3_n vss {cwire}
Cw_hi0_n hi0_n vss {cwire}
Cw_hi1_n hi1_n vss {cwire}
Cw_hi2_n hi2_n vss {cwire}
Cw_hi3_n hi3_n vss {cwire}
Cw_msb_p msb_p vss {cwire}
Cw_msb_n msb_n vss {cwire}
.ends ring_vco_stage

.subckt ring_vco vdd vss en vctrl band4 band3 band2 band1 band0 out_p out_n

* ENABLE
Nen_p en_b en vdd vdd pmos_rvt l=20n nfin=8 $ drives the four park NMOS gates
Nen_n en_b en vss vss nmos_rvt l=20n nfin=8 $ drives the four park NMOS gates

* RING
* Stages 2 and 4 are mirrored, so en low parks the ring at p1 = 0, p2 = 1, p3 = 0, out_p = 1.
* Stage 1 takes stage 4 crossed, and its skew input is stage 3 crossed.
Xs1 vdd vss en en_b vctrl out_n out_p n3 p3 p1 n1 band4 band3 band2 band1 band0 ring_vco_stage
Xs2 vdd vss en en_b vctrl n1 p1 out_p out_n n2 p2 band4 band3 band2 band1 band0 ring_vco_stage
Xs3 vdd vss en en_b vctrl p2 n2 p1 n1 p3 n3 band4 band3 band2 band1 band0 ring_vco_stage
Xs4 vdd vss en en_b vctrl n3 p3 n2 p2 out_n out_p band4 band3 band2 band1 band0 ring_vco_stage

* DUMMY LOADS
* Capacitors, not MOS dummies. A gate load with its drain, source and bulk all on vss left its
* internal drain node with no conductance at ff and -40 C, and the loop run stopped there on a
* singular matrix. A gate is no passive, so the capacitors do not follow cscale; the gate's
* charge is 13% less at ss and 19% more at ff, about 0.02 fF that these leave out.
Cd1_p p1 vss 0.15f $ gate charge of the buffer's 3-fin pair device over the swing at tt
Cd1_n n1 vss 0.15f $ gate charge of the buffer's 3-fin pair device over the swing at tt
Cd2_p p2 vss 0.15f $ gate charge of the buffer's 3-fin pair device over the swing at tt
Cd2_n n2 vss 0.15f $ gate charge of the buffer's 3-fin pair device over the swing at tt
Cd3_p p3 vss 0.15f $ gate charge of the buffer's 3-fin pair device over the swing at tt
Cd3_n n3 vss 0.15f $ gate charge of the buffer's 3-fin pair device over the swing at tt

* WIRE LOADS
Cw_en_b en_b vss {cwire}
.ends ring_vco
