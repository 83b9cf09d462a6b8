ac bench: open-loop gain, supply and common-mode rejection of rect_comparator
* The operating point is held at the trip point by a loop of ideal elements.
* Eloop drives INP from INN by ten times the error of OUT from half the
* supply, and the AC stimulus Vdrive lies in series with it (voltage
* injection). Every gain is taken from the AC voltages at INP, INN, VDD and
* OUT, so the closed loop does not enter the open-loop figures. The gain is
* read at 1 mHz.
* A very large L and C that open the loop for AC (1e12 H and 1e6 F, or 1e6 H
* and 1 F) spread the matrix entries over too many decades and gave wrong
* solutions above 1 Hz and 10 kHz with ngspice 45, so the loop stays closed.
* PSRR is the differential gain over the gain from VDD to OUT with both inputs
* held, and CMRR the differential gain over the gain from both inputs moved
* together, both at 100 Hz. The share of OUT that the loop returns to INP is
* removed from the supply and common-mode gains through the differential gain.

* load of OUT: the input of the latch's first gate with its wiring
.param cload = 10f

Vsup   vdd   0     dc {vdd} ac 0
Vinn   inn   0     dc {vdd} ac 0
Vhalf  half  0     {vdd / 2}
Eloop  fb    inn   half out 10
Vdrive inp   fb    dc 0 ac 1
Xdut   inp inn out vdd 0 rect_comparator
Cload  out   0     {cload}

.control
* open-loop gain and unity-gain frequency
ac dec 50 1m 10g
let gain_mag_db = db(v(out) / (v(inp) - v(inn)))
let gain_db = gain_mag_db[0]
meas ac unity when gain_mag_db=0 fall=1
let ugf_hz = unity
echo "gain_db = $&gain_db"
echo "ugf_hz = $&ugf_hz"

* differential gain at 100 Hz
ac lin 1 100 100
let differential = v(out) / (v(inp) - v(inn))
set first = $curplot

* supply gain, inputs held
alter Vdrive acmag = 0
alter Vsup acmag = 1
ac lin 1 100 100
let differential = {$first}.differential
let supply = (v(out) - differential * (v(inp) - v(inn))) / v(vdd)
let psrr_db = db(differential) - db(supply)
echo "psrr_db = $&psrr_db"

* common-mode gain, both inputs moved together
alter Vsup acmag = 0
alter Vinn acmag = 1
ac lin 1 100 100
let differential = {$first}.differential
let common = (v(out) - differential * (v(inp) - v(inn))) / ((v(inp) + v(inn)) / 2)
let cmrr_db = db(differential) - db(common)
echo "cmrr_db = $&cmrr_db"
.endc
