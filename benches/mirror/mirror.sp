mirror bench: current ratio and output resistance of the reference mirror
* The output is held at half the supply by a source, and its current is
* compared with four times the input current. Two more operating points,
* 0.1 V either side of half the supply, give the output resistance.

* 1 uA here, and the row mirror_ratio_low sets the rectifier's 50 nA
.param iin   = 1u
.param vstep = 0

* supply and input
Vsup  sup   0     {vdd}
Iin   sup   feed  {iin}
Vin   feed  in    0

* VCAS comes from two stacked diodes at iin, six times as wide as XC1 and XM1,
* so in weak inversion X1 sits (n + 1) UT ln(6) below IN, about 112 mV at tt.
* A triode device in place of XBmir left X1 at 3.4 UT at 50 nA, unsaturated.
Ibias sup   vcas  {iin}
XBcas vcas  vcas  gate  0 sg13_hv_nmos w=24u l=1u ng=12 m=1
XBmir gate  gate  0     0 sg13_hv_nmos w=24u l=2u ng=12 m=1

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
