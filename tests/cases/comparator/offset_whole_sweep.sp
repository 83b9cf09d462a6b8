offset bench in whole sweeps: trip points of rect_comparator with INN at the supply
* A test input, not a bench of the sign-off. This is the offset bench as it was
* before its coarse and fine sweeps, kept to compare the two.
* INP is swept by DC from 30 mV below INN to 30 mV above and back, in steps of
* 20 uV. Each trip is where OUT crosses half the supply, found on a node that
* holds v(out) - v(vdd)/2. The sweep moves Vd, which is INP - INN, so each trip
* is read from INN. The offset is the mean of the two trips, and the
* hysteresis is the rising trip minus the falling one.

Vsup  vdd   0     {vdd}
Vinn  inn   0     {vdd}
Vd    inp   inn   0
Xdut  inp inn out vdd 0 rect_comparator

* output about half the supply
Bmid  mid   0     V = v(out) - v(vdd) / 2

.control
* A trip that is not found leaves its vector undefined, so the lines below
* stop with an error and the run prints no figure.
dc Vd -30m 30m 20u
meas dc trip_rise when v(mid)=0 rise=1
set upward = $curplot
dc Vd 30m -30m -20u
meas dc trip_fall when v(mid)=0 fall=1
let trip_rise = {$upward}.trip_rise

* figures
let vos_rise_mv   = trip_rise * 1000
let vos_fall_mv   = trip_fall * 1000
let vos_mv        = (trip_rise + trip_fall) / 2 * 1000
let hysteresis_mv = (trip_rise - trip_fall) * 1000
echo "vos_mv = $&vos_mv"
echo "vos_rise_mv = $&vos_rise_mv"
echo "vos_fall_mv = $&vos_fall_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
