FO4 inverter chain: stage delay of kit-sized inverters, each driving four copies
.include header.spice
.include cells.spice
.include params.spice
.csparam supply={vdd}

* INPUT
Vsupply vdd 0 {vdd}
Vsrc src 0 pulse(0 {vdd} 100p 20p 20p 1n 2n)
Xdrv src n0 vdd driver

* CHAIN
* Stages 1 and 2 shape the edge. Stages 3 to 7 are measured, and stage 8 loads the last of them.
X1 n0 n1 vdd fo4_stage
X2 n1 n2 vdd fo4_stage
X3 n2 n3 vdd fo4_stage
X4 n3 n4 vdd fo4_stage
X5 n4 n5 vdd fo4_stage
X6 n5 n6 vdd fo4_stage
X7 n6 n7 vdd fo4_stage
X8 n7 n8 vdd fo4_stage

.subckt driver in out vdd
Nnd out in 0 0 nmos_rvt l=20n nfin=2
Npd out in vdd vdd pmos_rvt l=20n nfin=2
.ends driver

* One inverter carries the chain on and three copies load its input, so every chain node
* drives four inverters of INVx1's size.
.subckt fo4_stage in out vdd
Npc out in vdd vdd pmos_rvt l=20n nfin=3
Nnc out in 0 0 nmos_rvt l=20n nfin=3
Np1 load1 in vdd vdd pmos_rvt l=20n nfin=3
Nn1 load1 in 0 0 nmos_rvt l=20n nfin=3
Np2 load2 in vdd vdd pmos_rvt l=20n nfin=3
Nn2 load2 in 0 0 nmos_rvt l=20n nfin=3
Np3 load3 in vdd vdd pmos_rvt l=20n nfin=3
Nn3 load3 in 0 0 nmos_rvt l=20n nfin=3
Cw_out out 0 {cwire}
Cw_load1 load1 0 {cwire}
Cw_load2 load2 0 {cwire}
Cw_load3 load3 0 {cwire}
.ends fo4_stage

.tran 0.2p 2.1n 0 0.5p
.control
run

* FIVE STAGES, BOTH EDGES
let half = supply/2
meas tran in_rise when v(n2)=$&half rise=1
meas tran out_fall when v(n7)=$&half fall=1
meas tran in_fall when v(n2)=$&half fall=1
meas tran out_rise when v(n7)=$&half rise=1
let rising = (out_fall - in_rise)/5*1e12
let falling = (out_rise - in_fall)/5*1e12
let stage = (rising + falling)/2
echo "supply_v = $&supply"
echo "fo4_rising_input_ps = $&rising"
echo "fo4_falling_input_ps = $&falling"
echo "fo4_stage_ps = $&stage"
.endc
.end
