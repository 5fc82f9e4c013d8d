PFD lag stage: Rdly's current against the pull-down at the lag node, up to the sense threshold
.include header.spice
.include cells.spice
.include params.spice
.csparam supply={vdd}

* FIXTURE
* The switch is held on and the lag node is forced, so the sense inverter drives the keeper as
* it does in the cell. Every current that leaves the lag node other than through the source is
* counted as pull-down.
Vsupply vdd 0 {vdd}
Vforce lag 0 0
Xlag vdd 0 0 lag lagb pfd_lag

.control
save all @r.xlag.rdly[i]
let top = supply
dc vforce 25m $&top 0.5m
let half = supply/2
let charge = @r.xlag.rdly[i]
let hold = charge - i(vforce)
let ratio = charge/hold
echo "supply_v = $&supply"

* SENSE THRESHOLD
meas dc lag_trip when v(lagb)=$&half fall=1
meas dc charge_trip find charge at=$&lag_trip
meas dc hold_trip find hold at=$&lag_trip
let trip_mv = lag_trip*1e3
let charge_ua = charge_trip*1e6
let hold_ua = hold_trip*1e6
let trip_ratio = charge_trip/hold_trip
echo "trip_mv = $&trip_mv"
echo "charge_ua = $&charge_ua"
echo "hold_ua = $&hold_ua"
echo "trip_ratio = $&trip_ratio"

* WORST RATIO BELOW THE THRESHOLD
* The ratio is read from 50 mV up, where the pull-down carries current enough to mean something.
meas dc hold_margin min ratio from=50m to=$&lag_trip
echo "hold_margin = $&hold_margin"
.endc
.end
