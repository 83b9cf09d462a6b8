supply bench: current of rect_comparator from VDD with OUT low and high
* INN sits at the supply and INP starts 50 mV below it, so OUT is low; after
* 50 us INP steps to 50 mV above INN, so OUT is high. Each current is the mean
* drawn from VDD over the last 10 us of its state, once the bias has settled.
* INN has a source of its own, so the input currents are not counted.

.param tstep = 50u
.param tedge = 1n

Vsup  vdd   0     {vdd}
Vinn  inn   0     {vdd}
Vd    inp   inn   PWL(0 -50m {tstep} -50m {tstep + tedge} 50m)
Xdut  inp inn out vdd 0 rect_comparator

* output about half the supply
Bmid  mid   0     V = v(out) - v(vdd) / 2

.control
tran 10n 100u 0 100n
meas tran supply_low  avg i(Vsup) from=40u to=50u
meas tran supply_high avg i(Vsup) from=90u to=100u
meas tran mid_low     find v(mid) at=50u
meas tran mid_high    find v(mid) at=100u

* A current is printed only while OUT is in its state, so a stuck output
* leaves the row without a value.
let iq_low_ua  = -supply_low * 1e6
let iq_high_ua = -supply_high * 1e6
if mid_low < 0
  echo "iq_low_ua = $&iq_low_ua"
else
  echo "OUT is not low with INP 50 mV below INN"
end
if mid_high > 0
  echo "iq_high_ua = $&iq_high_ua"
else
  echo "OUT is not high with INP 50 mV above INN"
end
.endc
