* stand_in.spice : behavioural rect_comparator with known figures
* A test input, not a design. The core follows the input difference through a
* tanh of slope gain at the trip point, with the offset vos planted, a
* common-mode gain of gain / cmrr about VDD and a hysteresis from OUT of hyst.
* The output stage drives OUT with g0 x + k3 x^3 of the core-to-output
* difference x, times 1 + skew on rising edges and 1 - skew on falling ones,
* into cint and the bench's load. Rn adds its thermal noise at INP, and the
* supply draws iqlow with OUT low and iqhigh with OUT high.
.subckt rect_comparator INP INN OUT VDD VSS
+ vos=3m gain=1000 cmrr=1e4 hyst=0 g0=40n k3=2u skew=0.2 cint=990f
+ rnoise=1meg iqlow=200n iqhigh=350n

* input noise
Rn    INP   inpn  {rnoise}

* core
Bcore core  VSS   V = v(VDD,VSS) / 2 * (1 + tanh(2 * gain / v(VDD,VSS)
+                   * (v(inpn,INN) - vos + ((v(inpn,VSS) + v(INN,VSS)) / 2 - v(VDD,VSS)) / cmrr
+                      + hyst * (v(OUT,VSS) / v(VDD,VSS) - 0.5))))

* output stage
Bout  VSS   OUT   I = (1 + skew * tanh(v(core,OUT) / 50m))
+                   * (g0 * v(core,OUT) + k3 * v(core,OUT) * v(core,OUT) * v(core,OUT))
Cint  OUT   VSS   {cint}

* supply current
Bsup  VDD   VSS   I = iqlow + (iqhigh - iqlow) * v(core,VSS) / v(VDD,VSS)
.ends rect_comparator
