caps_quad bench: four equal groups of the quad cap array against their mean
* BOT carries a small-signal source while the four top plates are held at
* ground through zero-volt sources, which read each group's current, as in
* caps.sp. The worst group is the one furthest from the mean, with its sign.

Vbot  bot   0  dc {vdd/2} ac 1
Vt1   top1  0  0
Vt2   top2  0  0
Vt3   top3  0  0
Vt4   top4  0  0
Xdut  top1 top2 top3 top4 bot caps_quad

.control
* the process's capacitance figures are taken at 1 MHz
set freq = 1e6
ac lin 1 $freq $freq
let c1_ff = imag(i(Vt1)) / (2 * pi * $freq) * 1e15
let c2_ff = imag(i(Vt2)) / (2 * pi * $freq) * 1e15
let c3_ff = imag(i(Vt3)) / (2 * pi * $freq) * 1e15
let c4_ff = imag(i(Vt4)) / (2 * pi * $freq) * 1e15
let mean_ff = (c1_ff + c2_ff + c3_ff + c4_ff) / 4

* difference of each group from the mean, and the largest in size
let worst_error_pct = (c1_ff / mean_ff - 1) * 100
let error_pct = (c2_ff / mean_ff - 1) * 100
if abs(error_pct) > abs(worst_error_pct)
  let worst_error_pct = error_pct
end
let error_pct = (c3_ff / mean_ff - 1) * 100
if abs(error_pct) > abs(worst_error_pct)
  let worst_error_pct = error_pct
end
let error_pct = (c4_ff / mean_ff - 1) * 100
if abs(error_pct) > abs(worst_error_pct)
  let worst_error_pct = error_pct
end

echo "c1_ff = $&c1_ff"
echo "c2_ff = $&c2_ff"
echo "c3_ff = $&c3_ff"
echo "c4_ff = $&c4_ff"
echo "worst_error_pct = $&worst_error_pct"
.endc
