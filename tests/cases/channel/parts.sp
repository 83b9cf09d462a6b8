parts: supply currents of the channel's comparator and latch, VP at 0 V
* A test input. Each part has its own supply source. The comparator's INP is
* at 0 V and its INN at VDD, as in the channel with VP held low, and the latch
* sees VP, CMP and ZCO low. The means are taken over the last 20 us.
Vcmp  vc    0     {vdd}
Vlat  vl    0     {vdd}
Vlow  low   0     0
Xcmp  low vc  cmp vc  0 rect_comparator
Xlat  low low low zc  gate vl 0 rect_latch
.option method=gear trtol=1 chgtol=1e-16

.control
tran 10n 100u 0 100n
meas tran icmp avg i(Vcmp) from=80u to=100u
meas tran ilat avg i(Vlat) from=80u to=100u
let comparator_ua = -icmp * 1e6
let latch_ua      = -ilat * 1e6
echo "comparator_ua = $&comparator_ua"
echo "latch_ua = $&latch_ua"
.endc
