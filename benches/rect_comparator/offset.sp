offset bench: trip points of rect_comparator with INN at the supply
* INP - INN is swept up from -30 mV and back down twice. The first sweep goes
* to 30 mV and back in steps of 1 mV, which finds each trip within a step.
* The second comes up from -30 mV in steps of 1 mV to a window from 1.2 mV
* below both coarse trips to 1.2 mV above both, crosses it up and back down
* in steps of 20 uV, and ends there. Its window points lie on the 20 uV grid
* from -30 mV, so they are points of a whole sweep in 20 uV steps. Each sweep
* is one DC sweep of Vsw, so its operating point is solved once, at -30 mV
* with the output low, and the window is reached by continuation. Each trip
* is where OUT crosses half the supply, found on a node that holds v(out) -
* v(vdd)/2, and is read as INP - INN from Vsw there. The offset is the mean
* of the two trips, and the hysteresis is the rising trip minus the falling
* one.

Vsup  vdd   0     {vdd}
Vinn  inn   0     {vdd}
Xdut  inp inn out vdd 0 rect_comparator

* INP - INN rises 50 times as fast as Vsw up to Vsw = approach, then as fast
* as Vsw across a window of width wide, and falls back across it
Vsw   sw    0     0
Vappr vappr 0     0
Vwide vwide 0     60m
Bd    inp   inn   V = -30m + 50 * min(v(sw), v(vappr)) + min(max(v(sw) - v(vappr), 0), v(vwide))
+                     - max(v(sw) - v(vappr) - v(vwide), 0)

* output about half the supply
Bmid  mid   0     V = v(out) - v(vdd) / 2

.control
* sweep start, coarse and fine steps, and fine points beyond a coarse trip
let edge   = 30m
let coarse = 1m
let fine   = 20u
let side   = 60

* Vsw at each trip, the fall read only on the way down. A point where ngspice
* failed to converge can dip OUT on the way up after the rise. A trip that a
* sweep does not find keeps the value set here, beyond every sweep, so the
* run says so and prints no figure.
let rise_at = 1
let fall_at = 1

* coarse trips, the rise on the way up and the fall on the way down
let low   = -edge
let appr  = 0
let wide  = 2 * edge
let last  = appr + 2 * wide
alter Vappr dc = $&appr
alter Vwide dc = $&wide
dc Vsw 0 $&last $&coarse
let peak = appr + wide
meas dc rise_at when v(mid)=0 rise=1
meas dc fall_at when v(mid)=0 fall=1 from=$&peak
let found     = (rise_at gt appr) and (rise_at le appr + wide) and (fall_at gt appr + wide) and (fall_at le appr + 2 * wide)
let trip_rise = low + (rise_at - appr)
let trip_fall = low + wide - (fall_at - appr - wide)

* fine trips on the 20 uV grid, in a window whose lower end lies on the 1 mV
* grid, so that the approach ends on a point of the sweep
if found
  let lower = (trip_rise + trip_fall - abs(trip_rise - trip_fall)) / 2
  let upper = (trip_rise + trip_fall + abs(trip_rise - trip_fall)) / 2
  let low   = -edge + floor((lower - side * fine + edge) / coarse) * coarse
  let high  = -edge + (floor((upper + edge) / fine) + side) * fine
  let appr  = (low + edge) / 50
  let wide  = high - low
  let last  = appr + 2 * wide
  set low  = $&low
  set appr = $&appr
  set wide = $&wide
  alter Vappr dc = $appr
  alter Vwide dc = $wide
  dc Vsw 0 $&last $&fine
  let low  = $low
  let appr = $appr
  let wide = $wide
  let peak = appr + wide
  meas dc rise_at when v(mid)=0 rise=1
  meas dc fall_at when v(mid)=0 fall=1 from=$&peak
  let found     = (rise_at gt appr) and (rise_at le appr + wide) and (fall_at gt appr + wide) and (fall_at le appr + 2 * wide)
  let trip_rise = low + (rise_at - appr)
  let trip_fall = low + wide - (fall_at - appr - wide)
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
