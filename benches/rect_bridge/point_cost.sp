point cost deck: two rect_channel as a bridge, one period of the element
* Two channels on P and N, each ZC on the other's ZCO, a cross-coupled hv NMOS
* pair on the low side, and the element as IP in parallel with CP at 100 Hz
* with VOC = 2 VRECT. The run starts where IP rises through zero with P at 0 V
* and N at VRECT, and lasts one period. It prints the number of time points
* and the seconds of the transient, from which the cost of one time point of
* two channels is taken.

* element
.param freq = 100
.param cp   = 22n
.param voc  = {2 * vdd}
.param ipk  = {2 * 3.14159265 * freq * cp * voc}

* supply and element
Vrect vrect 0     {vdd}
Iel   n     p     SIN(0 {ipk} {freq})
Cel   p     n     {cp}

* channels and low-side pair
Xa    p vrect zca zcb 0 rect_channel
Xb    n vrect zcb zca 0 rect_channel
XLp   p     n     0     0     sg13_hv_nmos w=20u l=0.45u ng=2 m=1
XLn   n     p     0     0     sg13_hv_nmos w=20u l=0.45u ng=2 m=1
Cza   zca   0     10f
Czb   zcb   0     10f
.ic v(p)=0 v(n)={vdd}

* the channel benches' settings
.option method=gear trtol=1 chgtol=1e-16

.control
tran 1u 10m 0 1u
let points = length(time)
echo "points = $&points"
rusage totiter
rusage trantime
.endc
