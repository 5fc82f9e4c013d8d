cml2cmos output buffer testbench
.include header.spice
.include cells.spice

.param freq=5g swing=0.4 common={vdd/2} rsource=2k edge=20p cycles=24 hold=0.2n balanced=0
.include params.spice

.param period={1/freq} tstop={hold+cycles*period}
.csparam period={period}
.csparam tstop={tstop}
.csparam supply={vdd}

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Ibias vdd ibias 100u

* RING OUTPUT IMITATION
* The pair is held at one side until the first edge, as the ring sits before it is enabled.
* With balanced=1 both sides wait at the common mode instead, so the coupling nodes start settled.
Vdrive_p drive_p start_p pulse({common-swing/2} {common+swing/2} {hold} {edge} {edge} {period/2-edge} {period})
Vdrive_n drive_n start_n pulse({common+swing/2} {common-swing/2} {hold} {edge} {edge} {period/2-edge} {period})
Vstart_p start_p 0 pulse({balanced*swing/2} 0 {hold} {edge} {edge} 1 2)
Vstart_n start_n 0 pulse({-balanced*swing/2} 0 {hold} {edge} {edge} 1 2)
Rsource_p drive_p in_p {rsource}
Rsource_n drive_n in_n {rsource}

* BUFFER AND LOADS
Xbuffer vdd 0 in_p in_n ibias clk_out clk_div cml2cmos
Cload_out clk_out 0 10f

* The prescaler's stacked latches find no operating point at the cold corners, so its supply
* ramps up from zero after the operating point. Its current stays out of the buffer's power.
Vprescaler vdd_prescaler 0 pulse(0 {vdd} 0 50p 50p 1 2)
Xprescaler vdd_prescaler 0 clk_div mode cal prescaler_q prescaler23
Vmode mode 0 0
Vcal cal 0 pulse(0 {vdd} 0 50p 50p 1 2)
Cload_prescaler prescaler_q 0 1f

* The mirror and the balanced cross-coupled stages give Newton a singular first step from zero
* volts, so it starts with the mirror at vdd/2 and the latches on one side.
.nodeset v(ibias)={vdd/2}
.nodeset v(xbuffer.stage2_p)=0 v(xbuffer.stage2_n)={vdd} v(xbuffer.stage3_p)=0 v(xbuffer.stage3_n)={vdd}

* At -40 C the off devices leave some nodes with almost no conductance. A 1 GOhm shunt on every
* node keeps the matrix usable and moves no bias here by more than 0.1 mV. Gmin stepping fails
* for some mismatch seeds where source stepping succeeds, so it is off.
.option rshunt=1e9 gminsteps=0
.tran 0.5p {tstop} 0 1p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata cml2cmos_wave.dat v(vdd) v(in_p) v(in_n) v(clk_out) v(clk_div) i(vsupply)

* LAST WHOLE CYCLES
let half = supply/2
let start = tstop - 4*period
let difference = v(in_p) - v(in_n)
meas tran out_rise when v(clk_out)=$&half rise=1 td=$&start
meas tran out_fall when v(clk_out)=$&half fall=1 td=$&out_rise
meas tran out_next when v(clk_out)=$&half rise=1 td=$&out_fall
meas tran div_rise when v(clk_div)=$&half rise=1 td=$&start
meas tran div_fall when v(clk_div)=$&half fall=1 td=$&div_rise
meas tran div_next when v(clk_div)=$&half rise=1 td=$&div_fall
meas tran in_cross when difference=0 rise=1 td=$&start
meas tran out_after when v(clk_out)=$&half rise=1 td=$&in_cross
meas tran supply_current avg i(vsupply) from=$&start to=$&tstop

let duty_out = (out_fall - out_rise)/(out_next - out_rise)
let duty_div = (div_fall - div_rise)/(div_next - div_rise)
let delay_ps = (out_after - in_cross)*1e12
let power_mw = -supply_current*supply*1e3
print duty_out duty_div delay_ps power_mw
.endc

.end
