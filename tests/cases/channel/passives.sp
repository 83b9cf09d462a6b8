passives: the timer's resistor and capacitor at a corner
* A test input. The template's geometry is passed as parameters.
.param rl = 1520u
.param rw = 0.5u
.param cw = 51.5u
.param cl = 51.5u
V1    a     0     dc 1 ac 1
XR    a     0     0 rhigh w={rw} l={rl}
V2    b     0     dc 0 ac 1
XC    b     0     cap_cmim w={cw} l={cl}

.control
op
let resistor_mohm = -1 / i(V1) / 1e6
echo "resistor_mohm = $&resistor_mohm"
ac lin 1 1e6 1e6
let capacitor_pf = -imag(i(V2)) / (2 * 3.14159265358979 * 1e6) * 1e12
echo "capacitor_pf = $&capacitor_pf"
.endc
