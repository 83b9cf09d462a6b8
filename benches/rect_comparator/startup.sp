startup bench: rect_comparator supplied by a ramp from 0 V against one supplied from its operating point
* Two copies of the cell sit in the deck. Xop is supplied by a DC source, so
* the transient starts it from its operating point; Xramp is supplied by a
* ramp from 0 V over tramp. Each has INN at its own supply and INP 50 mV
* below, so OUT is low. The figure is the ramped copy's mean supply current
* over the last 100 us against the other's, in percent.

.param tramp = 10u
.param below = {-0.05 / vdd}

Vop   vop   0     {vdd}
Vramp vramp 0     PWL(0 0 {tramp} {vdd})
Eop   inpo  vop   vop   0 {below}
Eramp inpr  vramp vramp 0 {below}
Xop   inpo  vop   outo  vop   0 rect_comparator
Xramp inpr  vramp outr  vramp 0 rect_comparator

.control
tran 20n 1.5m 0 200n
meas tran iop   avg i(Vop)   from=1.4m to=1.5m
meas tran iramp avg i(Vramp) from=1.4m to=1.5m
meas tran outo  find v(outo) at=1.5m
meas tran outr  find v(outr) at=1.5m
let startup_error_pct = (iramp / iop - 1) * 100
let startup_iq_ua     = -iramp * 1e6
echo "startup_error_pct = $&startup_error_pct"
echo "startup_iq_ua = $&startup_iq_ua"
echo "startup_out_v = $&outr"
.endc
