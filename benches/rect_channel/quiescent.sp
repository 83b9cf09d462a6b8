quiescent bench: current of rect_channel returned through VSS in three states of VP
* VRECT is a DC source at the supply and VSS returns to ground through a 0 V
* source, whose current is the figure, because the VRECT source also carries
* the switch's current whenever VP is above VRECT. VP starts at 0 V, which arms
* the channel, then moves to 50 mV below VRECT and then to 50 mV above it. An
* operating point at either level can leave the latch in either state, so each
* state is reached by a ramp of 10 us. Each current is the mean over the last
* 20 us of its state, which is held for 100 us. The switch turns on during the
* ramp to 50 mV above VRECT, so a blanking time of up to 40 us, whose current
* counts only while it runs, ends at least 35 us before that window.

* VP levels either side of VRECT
.param offset = 50m

* least conductance that counts as the switch on, 0.5 uA at 50 mV
.param gsw = 10u

* supply, return and inputs; Vip reads the current into VP
Vrect vrect 0     {vdd}
Vss   vss   0     0
Vvp   vpd   0     PWL(0 0 100u 0 110u {vdd - offset} 210u {vdd - offset}
+                     220u {vdd + offset} 320u {vdd + offset})
Vip   vpd   vp    0
Vzco  zco   0     0
Xdut  vp vrect zc zco vss rect_channel

* load of ZC: the input of the other channel's latch with its wiring
Czc   zc    0     10f

* threshold current of the switch test
Vgsw  gsw   0     {gsw * offset}

* With the trapezoidal rule and the default tolerances, a step of 100 ns
* across the comparator's rise let the armed latch settle in its other state.
* The latches' nodes hold charges of a few fC, below the default chgtol of
* 10 fC, so a chgtol of 0.1 fC, a trtol of 1 and Gear integration hold the
* step at those edges.
.option method=gear trtol=1 chgtol=1e-16

.control
tran 10n 320u 0 100n

* means over the end of each state
meas tran vss_low  avg i(Vss)   from=80u  to=100u
meas tran vss_mid  avg i(Vss)   from=190u to=210u
meas tran vss_on   avg i(Vss)   from=300u to=320u
meas tran rect_low avg i(Vrect) from=80u  to=100u
meas tran vp_mid   avg i(Vip)   from=190u to=210u
meas tran vp_on    avg i(Vip)   from=300u to=320u
let threshold = @vgsw[dc]

* figures
let iq_low_ua              = vss_low * 1e6
let iq_mid_ua              = vss_mid * 1e6
let iq_on_ua               = vss_on * 1e6
let vp_ua_on               = vp_on * 1e6
let vrect_minus_vss_na_off = (-rect_low - vss_low) * 1e9
echo "iq_ua = $&iq_low_ua"

* A state's current is printed only while the switch is in the state that VP
* calls for, so a stuck switch leaves that state without a value.
if abs(vp_mid) < threshold
  echo "iq_ua = $&iq_mid_ua"
else
  echo "the switch conducts with VP 50 mV below VRECT"
end
if vp_on > threshold
  echo "iq_ua = $&iq_on_ua"
else
  echo "the switch is not on with VP 50 mV above VRECT"
end
echo "vp_ua_on = $&vp_ua_on"
echo "vrect_minus_vss_na_off = $&vrect_minus_vss_na_off"
.endc
