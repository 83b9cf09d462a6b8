blanking: blanking time of rect_latch driven at its ports
* A test input. VP at 0 V arms the latch, then rises to 20 mV above VDD,
* where the detector reads it high. CMP rises at 40 us and falls at 42 us,
* within the blanking time, and stays low, so GATE rises when the blanking
* time ends. The threshold t and the rise of the timer's capacitor c are read
* while the timer runs.
Vdd   vdd   0     {vdd}
Vvp   vp    0     PWL(0 0 20u 0 25u {vdd + 20m})
Vcmp  cmp   0     PWL(0 0 40u 0 40.05u {vdd} 42u {vdd} 42.05u 0)
Vzco  zco   0     0
Xdut  cmp vp zco zc gate vdd 0 rect_latch
.option method=gear trtol=1 chgtol=1e-16

.control
tran 10n 100u 0 50n
let half = v(vdd)[0] / 2
meas tran gate_on  when v(gate)=$&half fall=1
meas tran gate_off when v(gate)=$&half rise=1 from=$&gate_on
meas tran t_v      avg v(xdut.t) from=45u to=50u
meas tran c_from   find v(xdut.c) at=45u
meas tran c_to     find v(xdut.c) at=50u
let blank_us       = (gate_off - gate_on) * 1e6
let charge_v_per_us = (c_to - c_from) / 5
echo "blank_us = $&blank_us"
echo "threshold_v = $&t_v"
echo "charge_v_per_us = $&charge_v_per_us"
.endc
