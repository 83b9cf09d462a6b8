noise bench: input-referred noise of rect_comparator over its bandwidth
* Xdut is held at its trip point as in the ac bench, and Xstep is stepped as
* in the delay bench. The bandwidth is the unity-gain frequency of Xdut's
* open-loop gain or 0.35 over the slower delay of Xstep, whichever is higher.
* Xdut's input-referred noise is integrated from 100 Hz, one period of the
* element current, up to that bandwidth, because slower noise acts as offset
* drift. A later noisy bench steps its noise every step_us.
* Noise referred to Vdrive, in series with the loop, is the open-loop
* input-referred noise, because the loop's elements are noiseless and the
* signal and the noise see the same loop.

* load of OUT: the input of the latch's first gate with its wiring
.param cload = 10f

* steps after 50 us of settling and 50 us apart, in a run of 150 us
.param trise = 50u
.param tfall = 100u
.param tedge = 1n

* supply and the common input
Vsup   vdd   0     {vdd}
Vinn   inn   0     {vdd}

* held at the trip point
Vhalf  half  0     {vdd / 2}
Eloop  fb    inn   half out 10
Vdrive inp   fb    dc 0 ac 1
Xdut   inp inn out vdd 0 rect_comparator
Cload  out   0     {cload}

* stepped
Vd     sinp  inn   PWL(0 -10m {trise} -10m {trise + tedge} 10m
+                      {tfall} 10m {tfall + tedge} -10m)
Xstep  sinp inn sout vdd 0 rect_comparator
Csload sout  0     {cload}
Bin    din   0     V = v(sinp) - v(inn)
Bmid   smid  0     V = v(sout) - v(vdd) / 2

.control
* Slower delay, found as in the delay bench. The held loop can oscillate in
* a transient, which slowed the run fivefold on a two-stage trial circuit, so
* it is opened until the transient ends. Xdut's input is then held 10 mV
* below INN, because an open comparator at its trip point has an operating
* point that ngspice found only by its transient fallback, or not at all.
alter Eloop gain = 0
alter Vdrive dc = -0.01
tran 1n 150u 0 10n
meas tran in_rise  when v(din)=0 rise=1
meas tran in_fall  when v(din)=0 fall=1
meas tran out_rise when v(smid)=0 rise=1 from=$&in_rise to=$&in_fall
meas tran out_fall when v(smid)=0 fall=1 from=$&in_fall
let delay_slow = max(out_rise - in_rise, out_fall - in_fall)
set stepped = $curplot

* unity-gain frequency, found as in the ac bench
alter Vdrive dc = 0
alter Eloop gain = 10
ac dec 50 1m 10g
let gain_mag_db = db(v(out) / (v(inp) - v(inn)))
meas ac unity when gain_mag_db=0 fall=1

* bandwidth and time step
let delay_slow    = {$stepped}.delay_slow
let bw_hz         = max(unity, 0.35 / delay_slow)
let step_us       = 1 / (2 * bw_hz) * 1e6
let delay_us_slow = delay_slow * 1e6
let ugf_hz        = unity
set held = $curplot

* Input-referred noise from 100 Hz to the bandwidth. A sweep by decades
* stops at its last point below bw_hz, which left out up to 4.5 % of the band
* at 50 points a decade, so a short linear sweep adds the rest; ngspice
* integrates between points by power law.
noise v(out) Vdrive dec 50 100 $&bw_hz
let lower = inoise_total
set integrated = $curplot
setplot previous
let top = frequency[length(frequency) - 1]
let bw = {$held}.bw_hz
if top < bw
  noise v(out) Vdrive lin 10 $&top $&bw
  let upper = inoise_total
else
  let upper = 0
end
let noise_uv = sqrt({$integrated}.lower^2 + upper^2) * 1e6

* figures
echo "noise_uv = $&noise_uv"
setplot $held
echo "bw_hz = $&bw_hz"
echo "step_us = $&step_us"
echo "ugf_hz = $&ugf_hz"
echo "delay_us_slow = $&delay_us_slow"
.endc
