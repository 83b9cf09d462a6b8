* stand_in.spice : behavioural rect_channel with planted timing and currents
* A test input, not a design. The comparator is an ideal step at vos followed
* by a first-order lag whose output crosses half its swing tcmp after the step,
* read at cmp on the scale of VRECT. The gate follows the switch latch through
* a lag that takes it to a tenth of VRECT tdrive after the latch is set.
* The latch runs on logic nodes of 0 V to 1 V, each held by a weak keeper and
* set or reset by strong terms. These nodes are referred to the global ground,
* so only Bsup and the switch carry current between VRECT and VSS. ZC is such a
* node scaled to VRECT, so an .ic on ZC sets the latch.
* Each flag of 1 keeps one rule of the sequence, and 0 plants its fault:
*   blanking    comparator falls are ignored for tblank after turn-on
*   feedback    the latch holds its state; at 0 the switch follows the
*               comparator and every turn-on clears ZC
*   levelclear  ZCO high clears ZC by level while armed before turn-on (S2)
*   guarded     that clear stops at turn-on; at 0 it acts until the channel
*               disarms, 300 ns after ZC is set, and wins (K1)
*   holdoff     VP held low resets the latch and holds the switch off (K2)
* start_on sets the switch's latch in the operating point, as a power-up can.
.subckt rect_channel VP VRECT ZC ZCO VSS
+ vos=0 tcmp=0.5u tdrive=0 tblank=20u ron=1.2k roff=1e12 varm=0.5
+ ibase=600n iarm=150n icmp=250n iblank=100n
+ blanking=1 feedback=1 levelclear=1 guarded=1 holdoff=1 start_on=0

.func step(x, width) {0.5 * (1 + tanh(x / width))}
.func keep(x) {1u * (step(x - 0.5, 0.02) - x)}

* logic nodes: capacitance, drive and a lag of 50 ns for edge pulses
.param cl    = 1p
.param drive = 1m
.param lag   = {cl / 50n}

* comparator
Bcq   0     cmpl  I = {cl * 0.693147 / tcmp} * (step(v(VP,VRECT) - vos, 10u) - v(cmpl))
Ccmp  cmpl  0     {cl}
Bc    c     0     V = step(v(cmpl) - 0.5, 1m)
Bcmp  cmp   VSS   V = v(VRECT,VSS) * v(cmpl)

* levels of VP and ZCO, and the end of the blanking time
Blow  low   0     V = step(varm * v(VRECT,VSS) - v(VP,VSS), 0.01)
Bzco  zh    0     V = step(v(ZCO,VSS) - v(VRECT,VSS) / 2, 0.01)
Bd    d     0     V = 1 - blanking + blanking * step(v(b) - 0.5, 1m)

* switch latch read as a level
Bg    g     0     V = step(v(s) - 0.5, 0.01)

* lagged copies for the pulses at edges
Bsd   0     sd    I = lag * (v(g) - v(sd))
Csd   sd    0     {cl}
Bdd   0     dd    I = lag * (v(d) - v(dd))
Cdd   dd    0     {cl}
Bzcod 0     zcod  I = lag * (v(zh) - v(zcod))
Czcod zcod  0     {cl}

* the disarm as a racing clear sees it, 300 ns late
Bdnl  0     dnl   I = {cl / 300n} * (v(dn) - v(dnl))
Cdnl  dnl   0     {cl}

* Pulses: switch turned off, switch turned on, blanking ended, ZCO rose. A
* turn-off by VP going low gives no pulse, so it sets no ZC.
Btoff toff  0     V = v(sd) * (1 - v(g)) * (1 - v(low))
Bton  ton   0     V = v(g) * (1 - v(sd))
Bend  bend  0     V = v(d) * (1 - v(dd))
Brise zrise 0     V = v(zh) * (1 - v(zcod))

* Armed and waiting for the first rise. It clears only once the switch latch
* is nearly set, because its clearing ends that set.
Bw    0     w     I = drive * (v(low) * (1 - v(w)) - step(v(s) - 0.9, 0.02) * v(w))
+                     + keep(v(w))
Cw    w     0     {cl}

* switch latch
Bs    0     s     I = drive * ((v(c) * (1 - v(low)) * (feedback * v(w) + 1 - feedback)
+                     + (time > 0 ? 0 : 10 * start_on)) * (1 - v(s))
+                     - (holdoff * v(low) + feedback * (v(f) + v(bend)) * (1 - v(c))
+                        + (1 - feedback) * (1 - v(c))) * v(s)) + keep(v(s))
Cs    s     0     {cl}

* comparator high after the blanking time, so its next fall turns off
Bf    0     f     I = drive * (v(g) * v(d) * v(c) * (1 - v(f)) - (1 - v(g)) * v(f)) + keep(v(f))
Cf    f     0     {cl}

* Blanking timer, charged at 0.5 V per tblank while the switch is on, up to
* 0.6 V. It is reset only once the latch is well below its threshold, so the
* reset that it causes at its own end can't discharge it first.
Bb    0     b     I = {cl * 0.5 / tblank} * v(g) * tanh((0.6 - v(b)) / 0.01)
+                     - drive * step(0.2 - v(s), 0.02) * v(b)
Cb    b     0     {cl}
Rb    b     0     1e12

* disarmed after a turn-off, until VP is low again
Bdn   0     dn    I = drive * (v(toff) * (1 - v(dn)) - v(low) * v(dn)) + keep(v(dn))
Cdn   dn    0     {cl}

* level clear of ZC by ZCO
Blvl  lvl   0     V = levelclear * v(zh) * (guarded * v(w) + (1 - guarded) * (1 - v(dnl)))

* ZC, set at a turn-off and cleared with ten times the drive
Bzc   0     ZC    I = drive * (v(toff) * (v(VRECT,VSS) - v(ZC,VSS))
+                     - 10 * (v(zrise) + v(lvl) + (1 - feedback) * v(ton)) * v(ZC,VSS))
+                     + 1u * (v(VRECT,VSS) * step(v(ZC,VSS) - v(VRECT,VSS) / 2, 0.02) - v(ZC,VSS))
Czc   ZC    0     {cl}

* switch, held off while VP is low, and its gate as a driver would drive it
Bsw   VP    VRECT I = v(VP,VRECT) * (v(g) * (1 - holdoff * v(low)) / ron + 1 / roff)
Bgd   0     gd    I = {cl * 2.302585 / max(tdrive, 1n)} * (v(g) - v(gd))
Cgd   gd    0     {cl}
Bgate gate  VSS   V = v(VRECT,VSS) * (1 - v(gd) * (1 - holdoff * v(low)))

* supply: base, VP-low detector, comparator high, blanking timer running
Bsup  VRECT VSS   I = ibase + iarm * v(low) + icmp * v(c) + iblank * v(g) * (1 - v(d))
.ends rect_channel
