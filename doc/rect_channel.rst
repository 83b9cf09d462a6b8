One channel of the active rectifier (rect_channel)
==================================================

rect_channel is one active diode of the rectifier bridge.
It joins a piezo element's terminal VP to the rectified supply VRECT through an hv PMOS switch while the element drives current into VRECT, and it marks the end of each conduction on its output ZC.
It contains the comparator of ``doc/rect_comparator.rst``, the anti-oscillation latch rect_latch with its blanking timer and switch driver, and the switch, sized by the primitives' switch generator for the element's peak current.
Every device is a thick-oxide sg13_hv_nmos or sg13_hv_pmos, with rhigh resistors and one cap_cmim capacitor, and the channel is supplied from VRECT between 1.2 V and 3.3 V.
This release holds the schematic to the specification, and the layout follows from the same records in the next release.
Every figure from a simulation below is a figure of the schematic.

1 Overview
----------

1.1 Function
^^^^^^^^^^^^

A channel arms itself while its terminal VP is held low, which the bridge's low-side pair does in every half cycle of the other polarity.
While armed, the comparator's first rise turns the switch on and starts the blanking time of about 20 us, during which falls of the comparator are ignored.
The first fall after the blanking time turns the switch off, disarms the channel until VP is low again, and sets ZC.
If the comparator is already low when the blanking time ends, the switch opens then.
ZC falls when the other channel's ZC (input ZCO) rises, and ZCO high clears ZC by level while the channel is armed and has not yet turned on in this half cycle, so a power-up with both ZC high settles within one cycle.
While VP is held low the switch is held off by level, whatever the latch holds.

1.2 Ports
^^^^^^^^^

The ports of rect_channel are listed below in the order of the subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 12 60 28

   * - port
     - function
     - level
   * - VP
     - element terminal, the switch's source while it conducts and the comparator's INP
     - 0 V to VRECT + 0.3 V
   * - VRECT
     - rectified supply of every part, the switch's drain and well, the comparator's INN
     - 1.2 V to 3.3 V
   * - ZC
     - output, rises at the end of this channel's conduction
     - logic, VSS to VRECT
   * - ZCO
     - input, the other channel's ZC
     - logic, VSS to VRECT
   * - VSS
     - ground
     - 0 V

rect_latch has the ports CMP (the comparator's output), VP, ZCO, ZC, GATE (the switch's gate), VDD and VSS.

2 Circuit
---------

2.1 Latch
^^^^^^^^^

The latch holds four states, each in a pair of cross-coupled NANDs.
The table below gives each state's meaning and the conditions that set and clear it.

.. list-table::
   :header-rows: 1
   :widths: 14 34 26 26

   * - state
     - meaning
     - set while
     - cleared while
   * - arm
     - the channel may turn its switch on
     - VP is held low
     - the switch is on, the blanking time is over and the comparator is low (end of conduction)
   * - on
     - the switch is commanded on
     - the comparator is high, arm is set and VP is not low
     - arm is clear or VP is held low
   * - ton
     - the switch has turned on in this half cycle
     - on is set
     - VP is held low
   * - ZC
     - end of conduction
     - arm is clear
     - ZCO is high, arm is set and ton is clear

Every NAND of a latch has its feedback input at the top of its NMOS stack, so while that NAND's output is held high, the off feedback device parts it from the stack's inner nodes.
ZC is set by the level of arm rather than by the edge of the end of conduction, so its set and its clear can never act together.
The clear of ZC waits for ton rather than for the inverse of on, because on falls one gate after arm at the end of every conduction while ZCO is still high (review case K1).
Before ton was added, a scratch run of the sequence bench at ff_hot, 3.3 V on 2026-12-21 (not kept) counted one ZC rise and one fall more than a correct channel gives, and the signoff runs of bce01b6 and 146bfe1 counted none.

The states of one half cycle follow each other as shown below.

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 8 8 10 36

   * - phase
     - arm
     - on
     - ton
     - ZC
     - switch
     - left when
   * - VP held low
     - 1
     - 0
     - 0
     - held, cleared by ZCO
     - off
     - VP rises above the detector's threshold
   * - armed, waiting
     - 1
     - 0
     - 0
     - held, cleared by ZCO
     - off
     - the comparator rises
   * - conducting, blanking
     - 1
     - 1
     - 1
     - held
     - on
     - the blanking time ends (with the comparator low, the switch opens then)
   * - conducting
     - 1
     - 1
     - 1
     - held
     - on
     - the comparator falls
   * - disarmed
     - 0
     - 0
     - 1
     - 1
     - off
     - VP is held low

The latch's feedback wire that the planted fault of the layout will leave out is the wire from arm to the gates of XBN1 and XBP1, the NAND that drives armb.
With it open, arm rises again as soon as a conduction ends, so the switch conducts again at every later comparator rise (section 6).

2.2 VP-low detector
^^^^^^^^^^^^^^^^^^^

XDN, an NMOS of 0.3 um by 2 um with its gate on VP, pulls the node vpn down against a copy of the latch's reference current, so vpn is high while VP lies below about an NMOS threshold.
Two inverters make low and lowb from vpn, the first with L = 1 um to limit its current while vpn moves.
The detector draws its current only while VP is high.

2.3 Blanking timer
^^^^^^^^^^^^^^^^^^

The timer's time follows R times C, as the plan asks (review case K4).
Two matched PMOS sources copy four times the latch's reference current.
One feeds the diode-connected follower XTB, whose source drives the timer resistor XTR (rhigh, 0.5 um by 1520 um) to the threshold t.
The other, switched on with on, feeds the follower XTA, whose gate is XTB's and whose source charges the capacitor XTK (cap_cmim, 51.5 um by 51.5 um) from 0 V.
XTA carries the whole source current while c lies below t, and its drain tr rises once c reaches t, because XTA is then matched to XTB at the same current and the same source voltage.
The capacitor is charged with the current that the threshold drives through the resistor, so the time to reach it is the resistor times the capacitor, whatever the reference current and the devices' thresholds.
The trip lags the crossing of t, because XTA's current falls off over a few thermal voltages of c, and the lag adds 8 % at 1.2 V and 12 % at 3.3 V (section 4).
The spread of the blanking time over the corners is the spread of rhigh and cap_cmim, 0.54 to 1.59 times the typical product (scratch runs of the kit's models at ff_hot and ss_cold on 2026-12-21, not kept), so the timer is centred at about 21 us at tt (section 4).
XTB's branch runs always, so its gate is settled when the timer starts, and the timed branch draws current only while on is set and c lies below t.
A Schmitt trigger at the comparator's input or at tr was tried and removed, because the runs of the sequence bench stopped on a time step too small more often with it.

2.4 Driver
^^^^^^^^^^

The driver is an inverter followed by a NAND of 0.6 um and 1.2 um devices whose second input is VP itself.
GATE is therefore high, and the switch off, whenever VP lies below an NMOS threshold, without waiting for the detector (review case K2).
Before the NAND took VP, the detector alone left the switch on for more than 1 us after VP reached 0 V at ss_cold, 3.3 V, and the hold-off case, then a third channel of the sequence bench, drew 171 uA from VRECT through it (``signoff sim`` of that netlist on 2026-12-21, not kept).
The switch's gate reaches a tenth of VRECT within 30 ns of the comparator's output leaving its lowest tenth at every corner (section 4).

3 Benches
---------

3.1 Quiescent
^^^^^^^^^^^^^

``benches/rect_channel/quiescent.sp`` holds VP at 0 V, at VRECT - 50 mV and at VRECT + 50 mV, each state reached by a ramp and held for 100 us, and prints the current returned through VSS in each state as iq_ua.
At VRECT + 50 mV the VP source must show the switch on, and at VP = 0 V the VRECT current must equal the VSS current within leakage.

3.2 Sequence
^^^^^^^^^^^^

``benches/rect_channel/sequence.sp`` drives two channels from one VRECT source and reads each switch from the current into its VP port.
The channel Xmain runs through arming, a rise with a dip 5 us after it, a fall, a rise while disarmed, a rise with ZCO high from before the rise to after the fall, a start with the comparator low when the blanking time ends, and a chattering comparator after that conduction.
Xs2 follows the same VP 0.3 us later and starts with ZC and ZCO both high (review case S2).
The bench prints the counts of turn-ons and ZC edges of both channels, the blanking time, the time from VP crossing VRECT to the switch on and the driver's delay.

VP rises from 0 V to 10 mV below VRECT in 100 us, ten times faster than an element but no faster, because the comparator's first stage collapses while VP is at 0 V and recovers at about 30 mV/us at 3.3 V (in runs of the comparator alone on 2026-12-21 at tt, 3.3 V, a rise of 10 us left it to trip only at 20 mV above VRECT, or not at all).

3.3 Hold-off
^^^^^^^^^^^^

``benches/rect_channel/holdoff.sp`` arms one channel, lets VP rise through VRECT as in the first cycle of the sequence bench, and pulls VP to 0 V within 1 us, 5 us after the crossing, while the latch still holds the switch on (review case K2).
It prints the mean current out of VP from 7 us to 8.5 us after the crossing, and only if the current into VP 4.5 us after the crossing showed the switch on.
The case was a third channel of the sequence bench before, whose devices were then simulated over the whole sequence, while a bench of its own simulates them only until its figure is read.

3.4 Simulator settings
^^^^^^^^^^^^^^^^^^^^^^

The channel's benches are stiff for ngspice, and the settings below were chosen by scratch runs on 2026-12-21 (not kept) rather than by analysis.
The latches' nodes hold charges of a few fC, below ngspice's default chgtol of 10 fC, and with the default tolerances steps of 20 ns to 100 ns across a comparator edge let a latch settle in its other state.
The benches therefore run with Gear integration, trtol = 1 and chgtol = 0.1 fC.
The operating point of the sequence bench at ss_cold, 1.2 V, then with three channels, needed ngspice's transient fallback, which drops the .ic of ZC, so a switch also holds both ZC at VRECT for the first microsecond.
With Xmain and Xs2 switching in the same step, ngspice stopped on a time step too small at one 3.3 V corner or another in most of the settings tried, so Xs2 follows 0.3 us later.

The sequence and hold-off benches take a largest time step of 250 ns, which limits only the holds and ramps, because every edge of a channel sets its own step.
Against the former sequence bench, with the hold-off case as a third channel and a largest step of 50 ns, the counts were equal and blank_us, turn_on_us and driver_us were within 0.6 % at all six points (``signoff sim`` runs on 2026-12-21 of commits 68df653 and 72150bc).
The sequence bench at tt, 1.2 V and ss_cold, 1.2 V with a tenth of reltol and a quarter of the largest step (the run folders of the ``signoff sim`` run of 72150bc, run again by ngspice on 2026-12-21) gave the same counts, blank_us of 21.382 us against 21.257 us (0.6 %) and 34.131 us against 34.125 us, turn_on_us within 0.05 % and driver_us within 0.2 ns.
The hold-off bench at tt, 1.2 V gave -0.000213 uA against -0.000214 uA in the same test.
Other largest steps are a hazard.
With 150 ns and 200 ns ngspice stopped on a time step too small at ff_hot, 3.3 V, at the comparator's reference node nb while its output fell, and with the third channel in the deck 500 ns stopped at tt, 3.3 V and 1 us let a latch settle in its other state at ff_hot, 1.2 V.
The stops were always at a comparator edge at 3.3 V, named a node of the comparator's reference or of the latch's first gates, and moved from corner to corner with small changes of the netlist or the options, so they are a weakness of the simulation of this netlist that the next release must settle before the extracted runs.

4 Figures
---------

4.1 Run
^^^^^^^

The tables of this section are generated by ``doc/rect_channel/generate.py`` from the signoff run named below.

.. include:: rect_channel/run.rst

4.2 Rows
^^^^^^^^

The channel's rows are given below for every corner and VRECT.
The quiescent row is a row of the specification, held on the schematic until the layout exists, and the channel's own rows are stretch rows until then, because a binding row of a cell without layout cannot pass.

.. include:: rect_channel/figures.rst

4.3 Sequence
^^^^^^^^^^^^

The picture below shows Xmain's ports through the sequence bench at tt, VRECT = 1.2 V, drawn from the bench's own output.

.. image:: rect_channel/sequence.png

4.4 Hand checks
^^^^^^^^^^^^^^^

``tests/test_channel.py`` compares two figures with estimates from the circuit's own values at tt.
The blanking time of the latch alone, driven at its ports, is compared with the capacitor's charge at the threshold over its charging current, with the threshold and the rate at which the capacitor charges both read from the run.
The quiescent current at VP = 0 V is compared with the sum of the comparator's and the latch's supply currents, each simulated alone with the levels that they see in the channel.
The table below gives the figures of the runs of that test on 2026-12-21, on the netlists that commit bce01b6 renders (the quiescent current on commit bce01b6, the blanking time on commit 5482b9c).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - simulated
     - estimate
     - difference
   * - blanking time at 1.2 V
     - 21.393 us
     - 19.812 us
     - +8.0 %
   * - blanking time at 3.3 V
     - 22.218 us
     - 19.821 us
     - +12.1 %
   * - quiescent current at VP = 0 V, 3.3 V
     - 0.25791 uA
     - 0.18098 + 0.07694 uA
     - -0.004 %

The estimate of the blanking time takes C = 3.9866 pF from the kit's models at tt, and the run read a threshold of 0.2276 V and a charging current of 45.80 nA at 1.2 V, and 0.2373 V and 47.72 nA at 3.3 V.
Those currents lie about 1 % below the threshold over R = 4.9222 Mohm, so the estimate is close to R C = 19.623 us, and the simulated time exceeds it by the lag of the timer's trip.

5 Devices
---------

The table below gives every device of the latch with its size and role, from the record in ``designs/rectifier/sweep.toml``.
The comparator's devices are listed in its own datasheet, and the switch is the switch generator's record for 0.0332 mA at 1.2 V and 0.0912 mA at 3.3 V with a drop window of 50 mV to 250 mV (one finger of 3.895 um, L = 0.4 um).

.. include:: rect_channel/devices.rst

6 Planted fault
---------------

``tests/faults/latch_feedback_open.patch`` leaves out the wire from arm to the NAND that drives armb and ties that gate to VDD.
``tests/test_channel.py`` runs ``tests/cases/channel/open_feedback.sp`` at tt, 1.2 V, a deck of one channel that conducts once, sees VP rise through VRECT again without a low level, is armed again, conducts once more and then sees its comparator chatter with ZCO high.
The correct channel turns on twice and sets ZC twice there, and the patched copy must count more turn-ons.
The plan expects an open feedback to pass the comparator's chatter to ZC, so the same test also asks for more than two ZC rises.
That case fails and is listed as a miss in ``signoff/pending``, because the clear of ZC waits for ton, which only VP held low resets, so ZC rises once a cycle even while the channel conducts again at every comparator rise.
No other single feedback wire of this latch makes ZC rise twice in a cycle either, because each of them leaves ton or arm to hold ZC's clear off.
Whether the locked fault of the layout (the transitions rows of the bridge's noisy bench) catches a latch with one feedback wire left out is therefore open, and section 7 lists it.

7 Open items
------------

- The layout of the latch and the channel, and the rows held on it.
- The stops of ngspice at comparator edges at 3.3 V (section 3.4).
- The supply current at VRECT = 1.2 V exceeds the plan's budget of 0.5 uA at ff_hot (section 4), because the comparator alone draws 0.40 uA to 0.49 uA there (its supply rows in the same run).
- The planted open feedback does not make ZC rise twice in a cycle (section 6).
- The comparator's output is high while VRECT ramps until its reference starts (review case F3 of the comparator). VP low holds the switch off through the driver, but a start-up run of the bridge is still to be made.
