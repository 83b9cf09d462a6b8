pair bench: systematic input offset and drain capacitance balance of the reference diff pair
* The drains are held at the supply and the tail is an ideal sink, so the
* offset is the input difference at which the two drain currents are equal.
* At the same bias each drain is then driven alone by a small AC voltage, and
* the capacitance it sees is the imaginary part of its current over 2 pi f.

.param vcm   = {vdd/2}
.param itail = 20u

Vinn  inn  0    {vcm}
Vd    inp  inn  0
Vop   outp 0    dc {vdd} ac 0
Von   outn 0    dc {vdd} ac 0
Itail tail 0    {itail}
Xdut  inp inn outp outn tail 0 pair_n_abba_ref

* drain current difference, in volts per ampere
Bdiff diff 0 V = i(Vop) - i(Von)

.control
* offset
dc Vd -20.0005m 20m 5u
meas dc vos when v(diff)=0
let vos_uv = vos * 1e6
echo "vos_uv = $&vos_uv"

* drain capacitances, one drain driven at a time
alter Vop acmag = 1
ac lin 1 1meg 1meg
let cp = -imag(i(Vop)) / (2 * pi * frequency) * 1e15
set pplot = $curplot
alter Vop acmag = 0
alter Von acmag = 1
ac lin 1 1meg 1meg
let cn = -imag(i(Von)) / (2 * pi * frequency) * 1e15
let cp = {$pplot}.cp
let cdrain_mismatch_pct = (cp - cn) / ((cp + cn) / 2) * 100
echo "cdrain_p_ff = $&cp"
echo "cdrain_n_ff = $&cn"
echo "cdrain_mismatch_pct = $&cdrain_mismatch_pct"
.endc
