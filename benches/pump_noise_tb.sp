Charge pump and bias generator noise into vctrl held at the lock point
.include header.spice
.include cells.spice
.param code=16 vhold=0.35
.include params.spice
* KLU gives wrong .noise results, so the sparse solver is named here.
.option sparse
.csparam supply={vdd}

* CONTROL BITS
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}
Vsupply vdd 0 {vdd}
Vi4 i4_src 0 {vdd*bit(code, 4)}
Vi3 i3_src 0 {vdd*bit(code, 3)}
Vi2 i2_src 0 {vdd*bit(code, 2)}
Vi1 i1_src 0 {vdd*bit(code, 1)}
Vi0 i0_src 0 {vdd*bit(code, 0)}
Ri4 i4_src icp4 1k
Ri3 i3_src icp3 1k
Ri2 i2_src icp2 1k
Ri1 i1_src icp1 1k
Ri0 i0_src icp0 1k
Vcpen cpen_src 0 {vdd}
Rcpen cpen_src cp_en 1k

* SWITCH DRIVE
Vup up_src 0 {vdd}
Vupb upb_src 0 0
Vdn dn_src 0 {vdd}
Vdnb dnb_src 0 0
Rup up_src up 1k
Rupb upb_src upb 1k
Rdn dn_src dn 1k
Rdnb dnb_src dnb 1k

* BIAS GENERATOR
Vbiassupply vddbias 0 {vdd}
Vbiasen biasen_src 0 {vdd}
Vsel1 sel1_src 0 0
Vsel0 sel0_src 0 {vdd}
Rbiasen biasen_src bias_en 1k
Rsel1 sel1_src sel1 1k
Rsel0 sel0_src sel0 1k
Xbias vddbias 0 bias_en iref ibias vset sel1 sel0 bias_gen
Viref iref pumpref 0

* With the mid tap selected, xbias.hstack lies between two pmos devices that are both off. At
* -40 C their leakage leaves it without a DC path, and gmin and source stepping then fail, so a
* silent 1 GOhm resistor gives it one. A shunt on every node (rshunt) also converged but moved
* the pump noise at ff, 0.665 V and -40 C by 7%.
Rhstack xbias.hstack 0 1g noisy=0

* BUFFER TAIL AS THE IBIAS LOAD
Nbufdiode ibias ibias 0 0 nmos_slvt l=20n nfin=8
Nbuftail 0 ibias 0 0 nmos_slvt l=20n nfin=8

* PUMP, VCTRL HELD
Xcp vdd 0 up upb dn dnb pumpref icp4 icp3 icp2 icp1 icp0 cp_en vctrl charge_pump
Vhold vctrl 0 dc {vhold} ac 1
Hsense sense 0 Vhold 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* BOTH ON, AS IN THE PFD RESET PULSE
* The trailing 1 asks for a summary at every point, which is what makes ngspice keep each
* device's contribution as a vector of its own.
op
wrdata op_on.dat all
let iref_ua = i(viref)*1e6
echo "iref_ua = $&iref_ua"
noise v(sense) vhold dec 10 1k 1g 1
setplot noise1
wrdata noise_on.dat all
* Every plot is dropped, so the next run's densities are plot noise1 again.
destroy all

* BOTH RELEASED, THE REST OF THE PERIOD
alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = 0
alter vdnb dc = $&supply
op
wrdata op_off.dat all
noise v(sense) vhold dec 10 1k 1g 1
setplot noise1
wrdata noise_off.dat all
.endc
.end
