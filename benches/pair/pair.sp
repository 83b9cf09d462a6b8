pair offset bench: systematic input offset of the reference diff pair
* The drains are held at the supply and the tail is an ideal sink, so the
* offset is the input difference at which the two drain currents are equal.

.param vcm  = {vdd/2}
.param itail = 20u

Vinn  inn  0    {vcm}
Vd    inp  inn  0
Vop   outp 0    {vdd}
Von   outn 0    {vdd}
Itail tail 0    {itail}
Xdut  inp inn outp outn tail 0 pair_n_abba_ref

* drain current difference, in volts per ampere
Bdiff diff 0 V = i(Vop) - i(Von)

.control
dc Vd -20.0005m 20m 5u
meas dc vos when v(diff)=0
let vos_uv = vos * 1e6
echo "vos_uv = $&vos_uv"
.endc
