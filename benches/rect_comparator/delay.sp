delay bench: rect_comparator delay at 10 mV overdrive, both edges
* INN sits at the supply and INP steps from 10 mV below it to 10 mV above
* (1 ns edge) once the bias has settled, and back again later. Each delay runs
* from the middle of an input step, where INP crosses INN, to OUT crossing
* half the supply. The rising edge is printed first.

* load of OUT: the input of the latch's first gate with its wiring
.param cload = 10f

* steps after 50 us of settling and 50 us apart, in a run of 150 us
.param trise = 50u
.param tfall = 100u
.param tedge = 1n

Vsup  vdd   0     {vdd}
Vinn  inn   0     {vdd}
Vd    inp   inn   PWL(0 -10m {trise} -10m {trise + tedge} 10m
+                     {tfall} 10m {tfall + tedge} -10m)
Xdut  inp inn out vdd 0 rect_comparator
Cload out   0     {cload}

* input difference and output about half the supply
Bin   din   0     V = v(inp) - v(inn)
Bmid  mid   0     V = v(out) - v(vdd) / 2

.control
* A crossing that is not found leaves its vector undefined, so the lines
* below stop with an error and the run prints no figure. Each output edge is
* looked for only between its own input step and the next one.
tran 1n 150u 0 10n
meas tran in_rise  when v(din)=0 rise=1
meas tran in_fall  when v(din)=0 fall=1
meas tran out_rise when v(mid)=0 rise=1 from=$&in_rise to=$&in_fall
meas tran out_fall when v(mid)=0 fall=1 from=$&in_fall

* figures
let delay_rise_us = (out_rise - in_rise) * 1e6
let delay_fall_us = (out_fall - in_fall) * 1e6
echo "delay_us = $&delay_rise_us"
echo "delay_us = $&delay_fall_us"
.endc
