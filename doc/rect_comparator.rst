Comparator of the rectifier channel (rect_comparator)
=====================================================

rect_comparator decides whether a piezo element's terminal VP lies above the rectified supply VRECT, and so when the channel's switch conducts.
It is a folded-cascode stage with an NMOS input pair, a common-source second stage and an output inverter, and it carries its own current reference and start-up.
It is supplied from VRECT, between 1.2 V and 3.3 V, and every device is a thick-oxide sg13_hv_nmos or sg13_hv_pmos, with one rhigh resistor in the reference.
This release holds the schematic to the specification; the layout follows from the same record in the next release.
The tables of sections 5 to 7 are generated from one sign-off run, which section 1.3 names.

1 Overview
----------

1.1 Function
^^^^^^^^^^^^

OUT is high while INP lies above INN.
In the channel INN is tied to VRECT, which is also VDD, and INP is the element terminal VP.
The input common mode therefore sits at the supply, which the NMOS input pair tolerates because its drains are folded up towards VDD.
OUT drives the input of the anti-oscillation latch.
The benches load it with 10 fF, which stands for the latch's first gate and its wiring.

1.2 Ports
^^^^^^^^^

The ports are listed in the table below in the order of the subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 12 60 28

   * - port
     - function
     - in the channel
   * - INP
     - non-inverting input
     - VP, the element terminal
   * - INN
     - inverting input
     - VRECT
   * - OUT
     - output, high while INP is above INN
     - latch input
   * - VDD
     - supply
     - VRECT
   * - VSS
     - ground and substrate
     - VSS

1.3 Sign-off run
^^^^^^^^^^^^^^^^

``make comparator-datasheet`` runs ``signoff run signoff/rectifier.toml``, keeps its output and writes the tables of this document with ``doc/rect_comparator/generate.py``.
The run that gave them is described in the table below.

.. include:: rect_comparator/run.rst

Every figure of that run comes from the schematic, because the comparator has no layout yet.
The locked row offset stays in ``signoff/pending`` until the extracted layout meets it.
The locked row delay stays there for two reasons.
The schematic misses its limit of 1 us with the usual 100 mV input step (section 3.2), and the layout is not built yet.

2 Circuit
---------

2.1 First stage
^^^^^^^^^^^^^^^

The input pair (subcircuit rect_comparator_pair, a diff_pair record of four fingers a side) shares the tail node, which XT sinks.
Its drains f1 and f2 are fed by the PMOS folding sources XF1 and XF2, and the difference of their currents flows down through the PMOS folding cascodes XC1 and XC2.
The cascoded NMOS mirror (subcircuit rect_comparator_load, a current_mirror record of ratio 1) takes branch 1 at its input nd and copies it into the first stage's output n1, where branch 2 arrives.
n1 therefore rises when INP rises.

Each folding source carries about 0.73 times the tail current (67.9 nA against 2 x 46.2 nA in the operating point that ``tests/test_comparator_hand.py`` prints at tt).
The margin over half the tail current keeps both folding branches conducting at 10 mV of overdrive at every corner, while the branch current, which the load mirror's mismatch acts on, stays about a quarter of the tail current.
A ratio of 0.6 let branch 2 starve at ss_cold and 3.3 V, where 10 mV steers 19 % of the tail current, and the rising delay grew to 1.1 us in a scratch run of the first sizing (2026-12-20, not kept).

XKA1 and XKA2, copies of XRP1 a tenth as wide, feed the same small current into nd and into n1, so the mirror returns what it takes and the balance is unchanged.
They give nd a DC path when branch 1 starves, as it does whenever INP lies well above INN.
Without them the operating point of the AC bench at ss_cold could settle with both folding cascodes off and nd floating, which read as a gain of 13 dB (scratch run before XKA1 and XKA2, 2026-12-20, not kept).

The cascode gates pcas and ncas come from one diode each, drawn long so that its current density is about 100 times that of the cascode it biases.
The folding sources then keep about 0.15 V across them, and the load mirror's drains about 0.2 V above ground, in weak inversion at every corner.

2.2 Second stage, clamp and output
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

n1 drives the common-source device XS2, whose load is the PMOS source XS2P, and the inverter XIN and XIP turns its drain x into OUT.
While INP lies below INN, n1 sits near ground, XS2 is off and x is high, so no current flows in the second stage or the inverter.
This is the channel's usual state, because VP lies below VRECT for most of each cycle.
While INP lies above INN, XS2 conducts the source current of XS2P.

Without a limit n1 would rise almost to VDD when OUT is high, and the falling edge would then have to slew it back by up to 2.5 V.
The clamp XKD, a diode-connected device of one twentieth of XS2's width over length, holds n1 a few tens of millivolts above XS2's trip point.
It conducts only through XKS, whose gate is OUT and whose source is x.
XKS is off while x sits at the inverter's threshold and OUT at half the supply, so the clamp can't hold the circuit in the middle of a transition.
A first version with XKS's source on ground held OUT near mid-rail over about 2 mV of input and gave a systematic offset of up to 3.4 mV (scratch run, 2026-12-20, not kept).
XKR lifts the middle node kk to VDD while OUT is low, so that kk, which XKD and XKS both leave while OUT is low, keeps a DC path and XKD stays reverse-biased at the trip point.

2.3 Reference and start-up
^^^^^^^^^^^^^^^^^^^^^^^^^^

The reference is a beta multiplier.
XR2 is four times as wide as XR1 and its source sits on the rhigh resistor XRR, so in weak inversion the current is n UT ln 4 over R.
The tail, the folding sources, the cascode bias diodes and the second stage's source are copies of XR1 or XRP1 of the same L, so their currents follow the reference.
Because the input pair's transconductance over its current is 1 / (n UT), the current that 10 mV steers depends on R alone.

The reference has a second operating point with no current.
XSU pulls pb down while su is high.
su follows VDD through the gate capacitance of XSC while VDD rises, and XSP holds it there by leakage; once the reference runs, XSD, a copy of XR1, pulls su to ground and XSU turns off.
No current flows in the start-up once the reference runs.
The row startup compares the supply current after VDD ramps from 0 V with that of a copy started from its operating point, for ramps of 10 us and 1 ms at every corner and both supplies, against a window of 5 %.
It is a stretch row while the comparator has no layout, because a binding row on a cell without layout can't pass, and it reads 0 % at every point of the run of section 1.3.
Without XSU the same bench reads -98.3 % at tt and 1.2 V (``tests/test_comparator.py``), so the reference does not start by leakage alone.

3 Sizing
--------

3.1 Current
^^^^^^^^^^^

The plan allots the whole comparator under 0.4 uA at 1.2 V and under 1 uA at 3.3 V.
The reference current follows T / R, and rhigh falls by 2300 ppm/K and spans 1020 to 1700 ohm/sq from bcs to wcs, so the current at ff_hot is about four times that at ss_cold.
The sizing sets the current at ff_hot and 1.2 V near the allotment in the output-low state, which is the channel's usual state.
The supply rows of section 5 give the current in both output states, and the output-high state exceeds the allotment at ff_hot because the second stage then conducts.

3.2 Delay
^^^^^^^^^

The delay bench steps INP from 10 mV below INN to 10 mV above it and back, a step of 20 mV that ends 10 mV past the trip point, and every delay of sections 5 to 7 is for that step.
At 10 mV of overdrive the pair steers about an eighth of the tail current into n1.
n1 starts from near ground, where the load mirror and its cascode are in triode and add their gate-drain capacitance, and it must reach XS2's trip point, about one VGS above ground.
The slowest case is ss_cold, where rhigh is largest and the steered current smallest.
The input pair's large gate area adds a further lag, because the tail node must follow the input before branch 2 responds.
Section 7 compares the rising delay with a hand estimate.

For the 20 mV step the plan's budget of 0.5 us is not met at ss_cold, where the rising delay reaches 0.764 us against the limit of 1 us (section 5).
More current would break the current allotment at ff_hot, and a smaller input pair or load mirror would raise the offset, so the sizing keeps margin to both limits instead of meeting both budgets.

With the usual 100 mV input step that ends 10 mV past the trip point, the schematic fails the limit of 1 us at tt at 3.3 V and at ss_cold at both supplies.
Before such a step the input lies 90 mV on the other side of the trip point, so one input device takes the whole tail current while its folding source supplies only 0.73 of it, and that device's folding node (f1 or f2) collapses (review case F2).
The next edge waits until the folding source's small surplus has recharged the node, so the delay grows with the distance from which the step starts.
The 20 mV step of the delay bench never steers the pair fully, so it does not show this failure.

3.3 Offset
^^^^^^^^^^

The systematic offset is below the 20 uV resolution of the offset bench at every corner and supply, because the first stage is balanced by its cascoded mirror and the clamp is off at the trip point.
The random offset comes from the input pair, the load mirror and the folding sources, in that order of area and in the reverse order of their share.
The load mirror's share is reduced by the branch current, about a quarter of the tail current, and by its length of 4 um.
Its gate-drain capacitance loads n1 when n1 sits near ground, but doubling its L from 2 um to 4 um slowed the rising edge at ss_cold and 1.2 V only from 0.722 us to 0.764 us, while the lower end of mean and 3 sigma there moved from -8.92 mV to -6.00 mV (the signoff runs on commits a681849 and db7756c).
The 3-sigma offset of section 5 lies inside the limit of 10 mV for mean and 3 sigma together and near the plan's budget of 6 mV.
Section 7 compares the sigma with a Pelgrom estimate.

4 Devices
---------

Every device of the comparator is listed in the table below with its role and size.

.. include:: rect_comparator/devices.rst

5 Results
---------

Every row of the specification and of the project's configuration that holds the comparator is listed in the table below with its value at each corner and supply.

.. include:: rect_comparator/figures.rst

The delay row is met on the schematic for the 20 mV step of the delay bench only, and the schematic misses it with the usual 100 mV step (section 3.2).
The delay of each edge for the 20 mV step is listed in the table below.

.. include:: rect_comparator/delays.rst

The noise rows size the noisy bench of a later release.
Their bandwidth is the unity-gain frequency of the whole chain, including the second stage and the inverter, which lies in the tens of megahertz.
That is far above the 0.5 MHz to 1.4 MHz that 0.35 over the delay gives, so the input-referred noise integrated to it reads a few millivolts.
Whether that bandwidth is the one the noisy bench needs is a question for that bench (review case S3).
The operating point of the comparator held in the noise bench's loop, beside the stepped copy, is fragile.
At ss_cold and 3.3 V it failed in the run on commit a681849, where the load mirror was 2 um long, and left the noise rows without a value there, while it settled in the run of section 1.3; the AC bench, which holds the same loop alone, settled in both.

The rectifier's benches run with the ngspice options itl1=500 and rshunt=1e14 (``signoff/rectifier.toml``).
The first lets a dc sweep that starts with the output high converge, and the second, 33 fA at 3.3 V on each node, let the held loop of the AC bench converge at ss_cold.

6 Crossings
-----------

The delay, the systematic offset and the supply current at the crossings that the locked corners leave out are given in the report ``doc/rect_comparator/crossings.rst``.
It comes from ``make crossings``, which runs ``designs/rectifier/crossings.toml`` outside CI over every process at -40 C, 27 C and 125 C with passives at typ, bcs and wcs, and names its run.
The comparator works at every crossing and both supplies.
For the 20 mV step of the delay bench the slowest edge, 0.694 us, is the rising one at sf, -40 C, wcs and 1.2 V, and the largest supply current, 0.50 uA with OUT high, is at sf, 125 C, bcs and 3.3 V (run on commit 6f79015, 2026-12-20 22:36 UTC).
Every delay of the report is for that step, and each meets the limit of 1 us.
With the usual 100 mV step the schematic misses the limit at crossings as well, chiefly at -40 C.

7 Hand comparisons
------------------

``tests/test_comparator_hand.py`` compares two figures with hand-calculation estimates that the test computes itself.
The rising delay at tt and 3.3 V is compared with the charge that n1 needs between its rest level and XS2's trip point over the current that 10 mV steers, both read from operating points.
The sigma of the offset over fixed-seed samples at tt is compared with a Pelgrom sum of the input pair's, the load mirror's and the folding sources' threshold mismatch, each referred to the input by the ratio of its transconductance to the pair's.
The test prints both pairs of figures, and each must agree within a factor of 1.5.

8 Open findings
---------------

A review of this schematic (``doc/design_review.rst`` section 7) found three faults, each kept as a failing case; the figures below come from the reviewer's runs on commit f22c328.
At 3.3 V the output stage draws 64 uA to 81 uA while OUT crosses, because the output inverter is short and the clamp's XKR and XKS conduct together near mid-rail (F1).
A step of INP from 0 V collapses the tail node and moves the next trip to +7.3 mV at ss_cold and 1.2 V (F2).
OUT is high while VRECT ramps from 0 V until the reference starts, near 0.6 V to 0.8 V, which the channel must hold off (F3).
