mirror bench: current ratio and output resistance of the reference mirror
* The output is held at half the supply by a source, and its current is
* compared with four times the input current. Two more operating points,
* 0.1 V either side of half the supply, give the output resistance.

* a rectifier bias level, which leaves a VCAS window of about 260 mV at ff_hot
.param iin   = 1u
.param vstep = 0

* supply and input
Vsup  sup   0     {vdd}
Iin   sup   feed  {iin}
Vin   feed  in    0

* VCAS comes from a copy of XC1 over a triode device, not a fixed source, because
* the cascode's bias window moves by about 350 mV between ss_cold and ff_hot.
* The copy puts the mirror's drains at the stack node, about 0.12 V above Vdsat.
Ibias sup   vcas  {iin}
XBtop vcas  vcas  stack 0 sg13_hv_nmos w=4u l=1u ng=2 m=1
XBbot stack vcas  0     0 sg13_hv_nmos w=1u l=6u ng=1 m=1

* output at half the supply
Vout  out   0     {vdd/2 + vstep}
Xdut  in out vcas 0 0 mirror_ref

.control
* ratio error
op
let ratio = 4
let error_pct = (-i(Vout) / (ratio * i(Vin)) - 1) * 100
echo "error_pct = $&error_pct"

* Separate op runs replace a dc sweep, whose continued points move rout by up
* to 3 %. Each run has a plot of its own, so the upper point is read by name.
alterparam vstep = 0.1
reset
op
set upper = $curplot

* output resistance
alterparam vstep = -0.1
reset
op
let rout_mohm = ({$upper}.v(out) - v(out)) / (i(Vout) - {$upper}.i(Vout)) / 1e6
echo "rout_mohm = $&rout_mohm"
.endc
