sequence bench: switching sequence of rect_channel, read at its ports
* Two channels share one VRECT source. Each switch is read from the current
* into its VP port, because under a layout fault only ports can be probed and
* the switch is the only path from VP to VRECT. That current is zero wherever
* VP crosses VRECT, with the switch on or off, so a node per channel holds the
* reading: it sets when the current exceeds gsw times |VP - VRECT| plus imin,
* and resets only when the current is below gsw times |VP - VRECT| with at
* least dvmin across.

* the element's ramp near VRECT at VOC = 2 VRECT, 1.5 mV/us at 1.2 V
.param slope = {1.25e3 * vdd}

* VP's rise from 0 V to 10 mV below VRECT. The comparator's first stage
* collapses while VP is at 0 V and recovers at about 30 mV/us at 3.3 V, so
* this rise is ten times shorter than the element's but no faster.
.param tramp = 100u

* time for 10 mV of that ramp, and VP - VRECT 5 us after a crossing
.param tslow = {10m / slope}
.param rise5 = {5u * slope}

* switch test: conductance, least current and least voltage across
.param gsw   = 10u
.param imin  = 10n
.param dvmin = 5m

* crossings of VRECT in cycles 1 and 3, and ends of segments
.param tx1  = {40u + tramp + tslow}
.param tf1  = {tx1 + 61u + 2 * tslow}
.param tc2  = {tf1 + 21u}
.param tc3  = {tc2 + 35u + 4 * tslow}
.param tx3  = {tc3 + 40u + tramp + tslow}
.param tend = {tx3 + 140u}

* time marks read by the control section
Vtx1  mtx1  0     {tx1}
Vtx3  mtx3  0     {tx3}
Vtend mtend 0     {tend}

* supply
Vrect vrect 0     {vdd}

* VP of Xmain through its current sensor:
*   0 to 40 us   VP at 0 V arms the channel, with 20 us each side of Xmain's
*                ZCO rise.
*   from 40 us   VP ramps in tramp to 10 mV below VRECT, where the comparator
*                stays low.
*   cycle 1      VP rises through VRECT at the element's rate. At tx1 + 5 us,
*                after the latest turn-on, it dips to 20 mV below VRECT for
*                2 us, long enough for a comparator fall, and is 20 mV above
*                again at tx1 + 7.2 us. That leaves the comparator 1.8 us to
*                rise before tx1 + 9 us, where the shortest blanking time
*                (10 us) ends after the earliest turn-on (1 us ahead of tx1 for
*                an offset of -1.5 mV at 1.2 V). VP holds to tx1 + 60 us, past
*                the longest blanking time (40 us) with 20 us to spare, and
*                falls through VRECT at the element's rate.
*   cycle 2      VP rests 100 mV below VRECT, which is not low, for 20 us,
*                rises through VRECT at the element's rate, holds 20 mV above
*                for 20 us, falls through VRECT at the element's rate and
*                then to 0 V in 10 us. A faster fall through VRECT drives
*                the capacitance of VP with more current than the switch
*                test allows an open switch.
*   cycle 3      VP at 0 V for 40 us arms the channel again. VP rises as in
*                cycle 1, and at tx3 + 5 us, after the latest turn-on and
*                before the shortest blanking time can end, falls to 50 mV
*                below VRECT and holds there for 55 us, past the longest.
*                Then the comparator chatters once: VP rises in 10 us to
*                20 mV above VRECT and holds for 45 us, longer than any
*                blanking time, and falls in 10 us to 20 mV below, all while
*                ZCO is high. Faster edges drive the capacitance of VP with
*                more current than the switch test allows an open switch.
* A run lasts about 585 us at VRECT = 1.2 V and 555 us at 3.3 V.
Vvp   vpd   0     PWL(0 0 40u 0 {40u + tramp} {vdd - 10m}
+                     {tx1 + 5u} {vdd + rise5} {tx1 + 5.2u} {vdd - 20m}
+                     {tx1 + 7u} {vdd - 20m} {tx1 + 7.2u} {vdd + 20m}
+                     {tx1 + 60u} {vdd + 20m} {tx1 + 61u} {vdd + 10m}
+                     {tf1} {vdd - 10m} {tf1 + 1u} {vdd - 100m}
+                     {tc2} {vdd - 100m} {tc2 + 2u} {vdd - 10m}
+                     {tc2 + 2u + 2 * tslow} {vdd + 10m} {tc2 + 3u + 2 * tslow} {vdd + 20m}
+                     {tc2 + 23u + 2 * tslow} {vdd + 20m} {tc2 + 24u + 2 * tslow} {vdd + 10m}
+                     {tc2 + 24u + 4 * tslow} {vdd - 10m} {tc2 + 25u + 4 * tslow} {vdd - 100m}
+                     {tc3} 0
+                     {tc3 + 40u} 0 {tc3 + 40u + tramp} {vdd - 10m}
+                     {tx3 + 5u} {vdd + rise5} {tx3 + 5.2u} {vdd - 50m}
+                     {tx3 + 60u} {vdd - 50m} {tx3 + 70u} {vdd + 20m}
+                     {tx3 + 115u} {vdd + 20m} {tx3 + 125u} {vdd - 20m} {tend} {vdd - 20m})
Vip1  vpd   vp1   0

* VP of Xs2, the same 0.3 us later. With both channels switching in the same
* step, ngspice stopped on a time step too small at some corners.
Vvp2  vpd2  0     PWL(0 0 40u 0 {40u + tramp} {vdd - 10m}
+                     {tx1 + 5u} {vdd + rise5} {tx1 + 5.2u} {vdd - 20m}
+                     {tx1 + 7u} {vdd - 20m} {tx1 + 7.2u} {vdd + 20m}
+                     {tx1 + 60u} {vdd + 20m} {tx1 + 61u} {vdd + 10m}
+                     {tf1} {vdd - 10m} {tf1 + 1u} {vdd - 100m}
+                     {tc2} {vdd - 100m} {tc2 + 2u} {vdd - 10m}
+                     {tc2 + 2u + 2 * tslow} {vdd + 10m} {tc2 + 3u + 2 * tslow} {vdd + 20m}
+                     {tc2 + 23u + 2 * tslow} {vdd + 20m} {tc2 + 24u + 2 * tslow} {vdd + 10m}
+                     {tc2 + 24u + 4 * tslow} {vdd - 10m} {tc2 + 25u + 4 * tslow} {vdd - 100m}
+                     {tc3} 0
+                     {tc3 + 40u} 0 {tc3 + 40u + tramp} {vdd - 10m}
+                     {tx3 + 5u} {vdd + rise5} {tx3 + 5.2u} {vdd - 50m}
+                     {tx3 + 60u} {vdd - 50m} {tx3 + 70u} {vdd + 20m}
+                     {tx3 + 115u} {vdd + 20m} {tx3 + 125u} {vdd - 20m} {tend} {vdd - 20m}) td=0.3u
Vip2  vpd2  vp2   0

* ZCO of Xmain: low to 20 us, so ZC must hold its .ic, then high from before
* the rise of cycle 1 to 10 us after the end of its fall (K1), and again from
* 10 us into the arming of cycle 3 to the end. Xs2's ZCO is high from the
* start (S2) and then follows Xmain's.
Vzco1 zco1  0     PWL(0 0 20u 0 20.1u {vdd} {tf1 + 10u} {vdd} {tf1 + 10.1u} 0
+                     {tc3 + 10u} 0 {tc3 + 10.1u} {vdd})
Vzco2 zco2  0     PWL(0 {vdd} {tf1 + 10u} {vdd} {tf1 + 10.1u} 0
+                     {tc3 + 10u} 0 {tc3 + 10.1u} {vdd})

* channels, ZC loaded by the other channel's latch input with its wiring
Xmain vp1 vrect zc1 zco1 0 rect_channel
Xs2   vp2 vrect zc2 zco2 0 rect_channel
Czc1  zc1   0     10f
Czc2  zc2   0     10f
.ic v(zc1)={vdd} v(zc2)={vdd}

* The operating point at ss_cold and 1.2 V needed ngspice's transient fallback
* (seen with a third channel in the deck), which drops the .ic, so a switch
* also holds both ZC at VRECT for the first microsecond.
Vset  set   0     PWL(0 1 1u 1 1.1u 0)
Sset1 zc1   vrect set 0 hold
Sset2 zc2   vrect set 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1k roff=1e15

* switch state of Xmain and Xs2, 0 V off and 1 V on
Bdv1  dv1   0     V = v(vp1) - v(vrect)
Bdv2  dv2   0     V = v(vp2) - v(vrect)
Bon1  0     on1   I = 1m * (0.5 * (1 + tanh((abs(i(Vip1)) - gsw * abs(v(dv1)) - imin) / 2n))
+                     * (1 - v(on1))
+                     - 0.5 * (1 + tanh((gsw * abs(v(dv1)) - abs(i(Vip1))) / 10n))
+                     * 0.5 * (1 + tanh((abs(v(dv1)) - dvmin) / 0.5m)) * v(on1))
+                     + 1u * (0.5 * (1 + tanh((v(on1) - 0.5) / 0.02)) - v(on1))
Bon2  0     on2   I = 1m * (0.5 * (1 + tanh((abs(i(Vip2)) - gsw * abs(v(dv2)) - imin) / 2n))
+                     * (1 - v(on2))
+                     - 0.5 * (1 + tanh((gsw * abs(v(dv2)) - abs(i(Vip2))) / 10n))
+                     * 0.5 * (1 + tanh((abs(v(dv2)) - dvmin) / 0.5m)) * v(on2))
+                     + 1u * (0.5 * (1 + tanh((v(on2) - 0.5) / 0.02)) - v(on2))
Con1  on1   0     1p
Con2  on2   0     1p

* Gear integration, because with the trapezoidal rule the current of a kit
* switch's capacitances through the VP source rang from step to step by its
* full value after the gate moved, which read as the switch turning off.
.option method=gear

* The latches' nodes hold charges of a few fC, below the default chgtol of
* 10 fC, so the time step was not held at their edges, and steps of 20 ns
* to 100 ns across a comparator edge let a latch settle in its other state.
* A chgtol of 0.1 fC and a trtol of 1 hold the step at those edges.
.option trtol=1 chgtol=1e-16

.control
let tx1  = @vtx1[dc]
let tx3  = @vtx3[dc]
let tend = @vtend[dc]

* The largest step limits only the holds and ramps, because every edge of the
* channel sets its own step. Against the former deck (50 ns, with a third
* channel) the counts were equal and the times within 0.6 % at all six
* points. Other values are a hazard. With 150 ns and 200 ns ngspice stopped
* on a time step too small at a comparator edge at ff_hot, 3.3 V, and with a
* third channel in the deck 500 ns stopped at tt, 3.3 V and 1 us let a latch
* settle in its other state at ff_hot, 1.2 V.
tran 10n $&tend 0 250n

* edges of the switches and ZC, from the simulated points
let n     = length(time)
let on1   = v(on1)
let on2   = v(on2)
let z1    = v(zc1) - v(vrect) / 2
let z2    = v(zc2) - v(vrect) / 2
let ups   = (on1[0,n-2] lt 0.5) * (on1[1,n-1] ge 0.5) + (on2[0,n-2] lt 0.5) * (on2[1,n-1] ge 0.5)
let rises = (z1[0,n-2] lt 0) * (z1[1,n-1] ge 0) + (z2[0,n-2] lt 0) * (z2[1,n-1] ge 0)
let falls = (z1[0,n-2] ge 0) * (z1[1,n-1] lt 0) + (z2[0,n-2] ge 0) * (z2[1,n-1] lt 0)

* Counts of Xmain and Xs2 together; a switch on at the start counts as a
* turn-on. For a correct channel switch_on_count is 4 (cycles 1 and 3 of each),
* zc_rise_count 4 (at the end of each of those conductions) and zc_fall_count
* 4 (Xmain's first ZCO rise, Xs2's start, and each one's ZCO rise in cycle 3).
let switch_on_count = mean(ups) * (n - 1) + (on1[0] ge 0.5) + (on2[0] ge 0.5)
let zc_rise_count   = mean(rises) * (n - 1)
let zc_fall_count   = mean(falls) * (n - 1)

* The counts are printed only if Xmain's ZC held its .ic start until ZCO
* rose, because a ZC that the .ic can't set would pass the S2 case falsely.
meas tran zc_held find v(zc1) at=15u
if zc_held > v(vrect)[0] / 2
  echo "switch_on_count = $&switch_on_count"
  echo "zc_rise_count = $&zc_rise_count"
  echo "zc_fall_count = $&zc_fall_count"
else
  echo "ZC did not hold its .ic start while ZCO was low"
end

* Times of Xmain's switch. A crossing that is not found leaves its vector
* undefined, so the lines below stop with an error and the run prints no
* timing figure.
let from1 = tx1 - 5e-6
let from3 = tx3 - 5e-6
meas tran on_first  when v(on1)=0.5 rise=1 from=$&from1
meas tran on_third  when v(on1)=0.5 rise=1 from=$&from3
meas tran off_third when v(on1)=0.5 fall=1 from=$&on_third

* For a correct channel blank_us is the blanking time (10 us to 40 us),
* turn_on_us the comparator's delay on the element's ramp plus the driver's,
* plus its systematic offset over the ramp rate.
let blank_us   = (off_third - on_third) * 1e6
let turn_on_us = (on_first - tx1) * 1e6
echo "blank_us = $&blank_us"
echo "turn_on_us = $&turn_on_us"

* The driver's delay runs from the comparator's output leaving the lowest
* tenth of VRECT to the switch's gate reaching it, where the switch is fully
* on. Both are nets of the channel, so they need labels in its layout.
let tenth = v(vrect)[0] / 10
meas tran cmp_first  when v(xmain.cmp)=$&tenth rise=1 from=$&from1
meas tran gate_first when v(xmain.gate)=$&tenth fall=1 from=$&from1
let driver_us = (gate_first - cmp_first) * 1e6
echo "driver_us = $&driver_us"

* Xmain's ports for the datasheet's picture, in the run's folder
wrdata sequence_waves.txt v(vp1) v(vrect) v(zco1) v(zc1) v(on1)
.endc
