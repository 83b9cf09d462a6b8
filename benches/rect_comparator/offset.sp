offset bench: trip points of rect_comparator with INN at the supply
* INP - INN follows a sweep up and back down, first from -30 mV to 30 mV and
* back in steps of 1 mV, which finds each trip within a step, then in steps of
* 20 uV from 1.2 mV below both coarse trips to 1.2 mV above both and back. The
* second sweep's points lie on the 20 uV grid from -30 mV, so they are points
* of a whole sweep in 20 uV steps, and it starts below any hysteresis, where
* the output has one state. Each sweep is one DC sweep of Vsw, so the
* operating point is solved only at its start, with the output low. Each trip
* is where OUT crosses half the supply, found on a node that holds v(out) -
* v(vdd)/2, and is read as INP - INN from Vsw there. The offset is the mean of
* the two trips, and the hysteresis is the rising trip minus the falling one.

Vsup  vdd   0     {vdd}
Vinn  inn   0     {vdd}
Xdut  inp inn out vdd 0 rect_comparator

* INP - INN rises from top - half to top as Vsw goes from 0 to half, and falls
* back as Vsw goes on to 2 half
Vsw   sw    0     0
Vtop  vtop  0     30m
Vhalf vhalf 0     60m
Bd    inp   inn   V = v(vtop) - abs(v(sw) - v(vhalf))

* output about half the supply
Bmid  mid   0     V = v(out) - v(vdd) / 2

.control
* sweep range, fine step and fine points beyond a coarse trip
let edge = 30m
let fine = 20u
let side = 60

* Vsw at each trip. One that a sweep does not find keeps the value set here,
* beyond every sweep, so the run says so and prints no figure.
let rise_at = 1
let fall_at = 1

* coarse trips, the rise on the way up and the fall on the way down
let top  = 30m
let half = 60m
dc Vsw 0 120m 1m
meas dc rise_at when v(mid)=0 rise=1
meas dc fall_at when v(mid)=0 fall=1 from=$&half
let found     = (rise_at le half) and (fall_at ge half) and (fall_at le 2 * half)
let trip_rise = top - (half - rise_at)
let trip_fall = top - (fall_at - half)

* fine trips on the 20 uV grid
if found
  let lower = (trip_rise + trip_fall - abs(trip_rise - trip_fall)) / 2
  let upper = (trip_rise + trip_fall + abs(trip_rise - trip_fall)) / 2
  let first = -edge + (floor((lower + edge) / fine) - side) * fine
  let top   = -edge + (floor((upper + edge) / fine) + side) * fine
  let half  = top - first
  let last  = 2 * half
  set top  = $&top
  set half = $&half
  alter Vtop  dc = $top
  alter Vhalf dc = $half
  dc Vsw 0 $&last $&fine
  let top  = $top
  let half = $half
  meas dc rise_at when v(mid)=0 rise=1
  meas dc fall_at when v(mid)=0 fall=1 from=$&half
  let found     = (rise_at le half) and (fall_at ge half) and (fall_at le 2 * half)
  let trip_rise = top - (half - rise_at)
  let trip_fall = top - (fall_at - half)
end

* figures
if found
  let vos_rise_mv   = trip_rise * 1000
  let vos_fall_mv   = trip_fall * 1000
  let vos_mv        = (trip_rise + trip_fall) / 2 * 1000
  let hysteresis_mv = (trip_rise - trip_fall) * 1000
  echo "vos_mv = $&vos_mv"
  echo "vos_rise_mv = $&vos_rise_mv"
  echo "vos_fall_mv = $&vos_fall_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "offset bench error: OUT does not cross half the supply both ways between -30 mV and 30 mV"
end
.endc
