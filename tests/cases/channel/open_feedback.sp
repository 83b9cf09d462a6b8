open feedback deck: one rect_channel through two conductions and a chatter
* A test input, not a bench of the sign-off. One channel is armed, conducts
* once, sees VP rise through VRECT again without being held low, is armed
* again and conducts once more, and then its comparator chatters once while
* ZCO is high. The switch's turn-ons are read from the channel's gate net and
* ZC's rises from ZC, each from the simulated points. A correct channel turns
* on twice and sets ZC twice. The holds exceed the blanking time at tt only.

* the element's ramp near VRECT at VOC = 2 VRECT, and 10 mV of it
.param slope = {1.25e3 * vdd}
.param tslow = {10m / slope}

* VP's rise from 0 V to 10 mV below VRECT, slower than the comparator's
* recovery from VP at 0 V at 1.2 V
.param tramp = 50u

* ends of the segments
.param tx1  = {40u + tramp + tslow}
.param tf1  = {tx1 + 31u + 2 * tslow}
.param tc2  = {tf1 + 21u}
.param tc3  = {tc2 + 35u + 4 * tslow}
.param tx3  = {tc3 + 40u + tramp + tslow}
.param tend = {tx3 + 105u}
Vtend mtend 0     {tend}

* supply
Vrect vrect 0     {vdd}

* VP: armed at 0 V, cycle 1 through VRECT and back, cycle 2 through VRECT and
* back without a low level, 0 V again, cycle 3 through VRECT, and a chatter of
* the comparator after the longest blanking time
Vvp   vp    0     PWL(0 0 40u 0 {40u + tramp} {vdd - 10m}
+                     {tx1 + tslow} {vdd + 10m} {tx1 + 1u + tslow} {vdd + 20m}
+                     {tx1 + 30u} {vdd + 20m} {tx1 + 31u} {vdd + 10m}
+                     {tf1} {vdd - 10m} {tf1 + 1u} {vdd - 100m}
+                     {tc2} {vdd - 100m} {tc2 + 2u} {vdd - 10m}
+                     {tc2 + 2u + 2 * tslow} {vdd + 10m} {tc2 + 3u + 2 * tslow} {vdd + 20m}
+                     {tc2 + 23u + 2 * tslow} {vdd + 20m} {tc2 + 24u + 2 * tslow} {vdd + 10m}
+                     {tc2 + 24u + 4 * tslow} {vdd - 10m} {tc2 + 25u + 4 * tslow} {vdd - 100m}
+                     {tc3} 0
+                     {tc3 + 40u} 0 {tc3 + 40u + tramp} {vdd - 10m}
+                     {tx3 + tslow} {vdd + 10m} {tx3 + 1u + tslow} {vdd + 20m}
+                     {tx3 + 30u} {vdd + 20m} {tx3 + 40u} {vdd - 20m}
+                     {tx3 + 55u} {vdd - 20m} {tx3 + 65u} {vdd + 20m}
+                     {tx3 + 85u} {vdd + 20m} {tx3 + 95u} {vdd - 20m} {tend} {vdd - 20m})

* ZCO high for the first 20 us, which clears ZC while the channel is armed,
* low through cycles 1 and 2, and high from 10 us into the second arming
Vzco  zco   0     PWL(0 {vdd} 20u {vdd} 20.1u 0 {tc3 + 10u} 0 {tc3 + 10.1u} {vdd})

Xdut  vp vrect zc zco 0 rect_channel
Czc   zc    0     10f

.option method=gear
.option trtol=1 chgtol=1e-16

.control
let tend = @vtend[dc]
tran 10n $&tend 0 250n

* edges from the simulated points
let n     = length(time)
let g     = v(xdut.gate) - v(vrect) / 2
let z     = v(zc) - v(vrect) / 2
let ons   = (g[0,n-2] ge 0) * (g[1,n-1] lt 0)
let rises = (z[0,n-2] lt 0) * (z[1,n-1] ge 0)
let switch_on_count = mean(ons) * (n - 1) + (g[0] lt 0)
let zc_rise_count   = mean(rises) * (n - 1)
echo "switch_on_count = $&switch_on_count"
echo "zc_rise_count = $&zc_rise_count"
.endc
