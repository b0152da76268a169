sampler threshold
* ----------------------------------------------------------------------------
* sampler.sp   trip point of the sampler inverter against VDD/2
* ----------------------------------------------------------------------------
vdd vdd 0 {vdd}
vin in 0 0
x1 vdd 0 in out sampler

.dc vin 0 2 0.5m

.control
run
meas dc trip_v when v(out)=v(in)
meas dc supply_v find v(vdd) at=0
let trip_error_v = abs(trip_v - supply_v / 2)
echo "trip_error_v = $&trip_error_v"
rusage time
.endc
.end
