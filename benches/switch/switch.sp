switch drop bench: peak drop of the reference switch at its path current
* As in the rectifier, B and BULK sit at the supply and the gate at 0 V, and the
* path current is forced into A, which rises above the supply by the drop.

* path current of the reference record: the element's peak current at
* VOC = 2 VRECT, 2 pi x 100 Hz x 22 nF x 2 per volt of the supply
.param ip_per_volt = 27.64u
.param ipath = {ip_per_volt * vdd}

Vb    b    0 {vdd}
Vbulk bulk 0 {vdd}
Vg    g    0 0
Ipath 0    a {ipath}
Xdut  a b g bulk switch_ref

.control
op
let drop_mv = (v(a) - v(b)) * 1000
echo "drop_mv = $&drop_mv"
.endc
