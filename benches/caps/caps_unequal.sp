caps_unequal bench: ratio of the two groups of the 1:8 reference cap array
* BOT carries a small-signal source while both top plates are held at ground
* through zero-volt sources, which read each group's current. Only the
* capacitance from each top plate to BOT carries current, so the top
* plates' parasitics to the substrate and to each other drop out.

Vbot  bot   0  dc {vdd/2} ac 1
Vt1   top1  0  0
Vt2   top2  0  0
Xdut  top1 top2 bot caps_1_8

.control
* the process's capacitance figures are taken at 1 MHz
set freq = 1e6
ac lin 1 $freq $freq
let c1_ff = imag(i(Vt1)) / (2 * pi * $freq) * 1e15
let c2_ff = imag(i(Vt2)) / (2 * pi * $freq) * 1e15
let ratio_error_pct = (c2_ff / c1_ff / 8 - 1) * 100
echo "c1_ff = $&c1_ff"
echo "c2_ff = $&c2_ff"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
