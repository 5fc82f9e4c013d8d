.subckt cml2cmos vdd vss in_p in_n ibias clk_out clk_div

* TAIL MIRROR
Nbias ibias ibias vss vss nmos_slvt l=20n nfin=8 $ 12.5 uA a fin, gate near 0.35 V
Ntail tail ibias vss vss nmos_slvt l=20n nfin=8 $ 1:1 mirror, runs near 45 uA in triode at a 0.35 V input common mode

* INPUT PAIR
Npair_p load_n in_p tail vss nmos_slvt l=20n nfin=3 $ the three-fin load the ring expects, slvt for headroom at 0.35 V
Npair_n load_p in_n tail vss nmos_slvt l=20n nfin=3 $ matches Npair_p
Rload_p vdd load_p {1.5k*rscale} $ below 0.15 V of swing, so the coupling nodes settle fast
Rload_n vdd load_n {1.5k*rscale} $ matches Rload_p

* AC COUPLING
Ccouple_p load_p slice_p {40f*cscale} $ high-pass corner near 0.34 GHz at tt
Ccouple_n load_n slice_n {40f*cscale} $ matches Ccouple_p

* SELF-BIASED SLICERS
Nslice_p_down stage1_n slice_p vss vss nmos_rvt l=20n nfin=6 $ 6 mV offset sigma, small against the 40 fF coupling cap
Nslice_p_up stage1_n slice_p vdd vdd pmos_rvt l=20n nfin=6 $ equal fins, threshold near vdd/2
Rfeed_p stage1_n slice_p {100k*rscale} $ duty settles within 3 ns of the ring starting
Nslice_n_down stage1_p slice_n vss vss nmos_rvt l=20n nfin=6 $ matches Nslice_p_down
Nslice_n_up stage1_p slice_n vdd vdd pmos_rvt l=20n nfin=6 $ matches Nslice_p_up
Rfeed_n stage1_p slice_n {100k*rscale} $ matches Rfeed_p

* SECOND STAGE
Nstage2_p_down stage2_p stage1_n vss vss nmos_rvt l=20n nfin=6 $ sees the slicer's slow edge, sized for offset
Nstage2_p_up stage2_p stage1_n vdd vdd pmos_rvt l=20n nfin=6 $ equal fins, balanced edges
Nstage2_n_down stage2_n stage1_p vss vss nmos_rvt l=20n nfin=6 $ matches Nstage2_p_down
Nstage2_n_up stage2_n stage1_p vdd vdd pmos_rvt l=20n nfin=6 $ matches Nstage2_p_up

* SECOND STAGE CROSS COUPLING
Ncross2_p_down stage2_p stage2_n vss vss nmos_rvt l=20n nfin=3 $ half strength, aligns the two sides
Ncross2_p_up stage2_p stage2_n vdd vdd pmos_rvt l=20n nfin=3 $ half strength
Ncross2_n_down stage2_n stage2_p vss vss nmos_rvt l=20n nfin=3 $ matches Ncross2_p_down
Ncross2_n_up stage2_n stage2_p vdd vdd pmos_rvt l=20n nfin=3 $ matches Ncross2_p_up

* THIRD STAGE
Nstage3_p_down stage3_p stage2_n vss vss nmos_rvt l=20n nfin=12 $ fanout near 2 into the drivers and latch
Nstage3_p_up stage3_p stage2_n vdd vdd pmos_rvt l=20n nfin=12 $ equal fins
Nstage3_n_down stage3_n stage2_p vss vss nmos_rvt l=20n nfin=12 $ matches Nstage3_p_down
Nstage3_n_up stage3_n stage2_p vdd vdd pmos_rvt l=20n nfin=12 $ matches Nstage3_p_up

* THIRD STAGE CROSS COUPLING
Ncross3_p_down stage3_p stage3_n vss vss nmos_rvt l=20n nfin=6 $ half strength
Ncross3_p_up stage3_p stage3_n vdd vdd pmos_rvt l=20n nfin=6 $ half strength
Ncross3_n_down stage3_n stage3_p vss vss nmos_rvt l=20n nfin=6 $ matches Ncross3_p_down
Ncross3_n_up stage3_n stage3_p vdd vdd pmos_rvt l=20n nfin=6 $ matches Ncross3_p_up

* OUTPUT DRIVERS
Nout_down clk_out stage3_n vss vss nmos_rvt l=20n nfin=20 $ 10 fF clock root, edges short against 100 ps at ss
Nout_up clk_out stage3_n vdd vdd pmos_rvt l=20n nfin=20 $ equal fins
Ndiv_down clk_div stage3_p vss vss nmos_rvt l=20n nfin=4 $ prescaler clock input near 1 fF
Ndiv_up clk_div stage3_p vdd vdd pmos_rvt l=20n nfin=4 $ equal fins

* Stage3_p carries this capacitor so both third-stage nets see the same load. MOS dummies with
* every terminal on one rail left their internal drain nodes with no conductance at ff and -40 C.
* A gate is no passive, so it does not follow cscale: 1.21 fF at ss and 1.60 fF at ff.
Cbalance stage3_p vss 1.37f $ gate charge of 16 fins of each kind over the swing at tt

* WIRE LOADS
Cw_tail tail vss {cwire}
Cw_load_p load_p vss {cwire}
Cw_load_n load_n vss {cwire}
Cw_slice_p slice_p vss {cwire}
Cw_slice_n slice_n vss {cwire}
Cw_stage1_p stage1_p vss {cwire}
Cw_stage1_n stage1_n vss {cwire}
Cw_stage2_p stage2_p vss {cwire}
Cw_stage2_n stage2_n vss {cwire}
Cw_stage3_p stage3_p vss {cwire}
Cw_stage3_n stage3_n vss {cwire}
Cw_clk_out clk_out vss {cwire}
Cw_clk_div clk_div vss {cwire}

.ends cml2cmos
