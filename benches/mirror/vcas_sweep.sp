mirror VCAS sweep: ratio of the reference mirror against its drain voltage
* VCAS is forced from a source, so each run sets the drain voltage of the mirror
* devices (X1 and X2) alone. benches/mirror/vcas_sweep.py steps vcas and iin.
.param iin  = 50n
.param vcas = 0.6

* supply, input and forced cascode gate
Vsup  sup   0     {vdd}
Iin   sup   feed  {iin}
Vin   feed  in    0
Vcas  vcas  0     {vcas}

* output at half the supply, as in mirror.sp
Vout  out   0     {vdd/2}
Xdut  in out vcas 0 0 mirror_ref

.control
op
let error_pct = (-i(Vout) / (4 * i(Vin)) - 1) * 100
let vin_mv    = v(in) * 1000
let vx1_mv    = v(xdut.x1) * 1000
let dvx_mv    = (v(xdut.x2) - v(xdut.x1)) * 1000
echo "error_pct = $&error_pct"
echo "vin_mv = $&vin_mv"
echo "vx1_mv = $&vx1_mv"
echo "dvx_mv = $&dvx_mv"
.endc
