holdoff bench: rect_channel's switch with VP pulled to 0 V while its latch is on
* VP at 0 V arms the channel, ramps to 10 mV below VRECT and rises through
* VRECT at the element's rate, so the comparator turns the switch on. 5 us
* after the crossing, after the latest turn-on and before the shortest
* blanking time can end, VP falls to 0 V within 1 us while the latch still
* holds the switch on. The figure is the mean current out of VP from 7 us to
* 8.5 us after the crossing, read at the VP port, and it is printed only if
* the switch conducted before VP fell.

* the element's ramp near VRECT at VOC = 2 VRECT, 1.5 mV/us at 1.2 V
.param slope = {1.25e3 * vdd}

* VP's rise from 0 V to 10 mV below VRECT. The comparator's first stage
* collapses while VP is at 0 V and recovers at about 30 mV/us at 3.3 V, so
* this rise is ten times shorter than the element's but no faster.
.param tramp = 100u

* crossing of VRECT, VP - VRECT 5 us after it, and the end of the run
.param tx   = {40u + tramp + 10m / slope}
.param rise5 = {5u * slope}
.param tend = {tx + 10u}

* switch test: conductance that counts as on, and the time it is read
.param gsw   = 10u
.param tread = {tx + 4.5u}

* time marks read by the control section
Vtx   mtx   0     {tx}
Vtend mtend 0     {tend}
Vread mread 0     {tread}
Vgsw  mgsw  0     {gsw * 4.5u * slope}

* supply, ZCO low, and VP through its current sensor
Vrect vrect 0     {vdd}
Vzco  zco   0     0
Vvp   vpd   0     PWL(0 0 40u 0 {40u + tramp} {vdd - 10m}
+                     {tx + 5u} {vdd + rise5} {tx + 6u} 0 {tend} 0)
Vip   vpd   vp    0
Xdut  vp vrect zc zco 0 rect_channel

* ZC loaded by the other channel's latch input with its wiring
Czc   zc    0     10f

* Gear, a chgtol of 0.1 fC and a trtol of 1, as in the sequence bench, hold
* the step at the edges of the latches' nodes.
.option method=gear trtol=1 chgtol=1e-16

.control
let tx    = @vtx[dc]
let tend  = @vtend[dc]
let tread = @vread[dc]
let least = @vgsw[dc]
tran 10n $&tend 0 250n

* current into VP before it falls, and out of it while it is at 0 V
let low_from = tx + 7e-6
let low_to   = tx + 8.5e-6
meas tran vp_before find i(Vip) at=$&tread
meas tran vp_low    avg i(Vip)  from=$&low_from to=$&low_to

* The figure is printed only if the switch conducted before VP fell, because
* a channel that never turned on would pass the row without a test.
let vp_low_ua = -vp_low * 1e6
if vp_before > least
  echo "vp_low_ua = $&vp_low_ua"
else
  echo "the switch did not turn on before VP fell to 0 V"
end
.endc
