Design review
=============

1 Scope
-------

This document is the design review table of mekal and of the active rectifier that is its first user.
Section 2 holds the findings R1 to R11 of the review of the plan.
Each finding is given with the case that fails, its severity, the change made to the design, and the test or sign-off run that covers it.
Where that test belongs to a part that is not built yet, the status names the row of ``signoff/pending`` that stands for the part, and the finding stays open until that row leaves the list.
Section 3 holds three further cases from a second reading of the plan, each with the rule adopted for the design.
Section 4 holds the review of one change to the plan, the switch's path current at each supply, made while the switch was built.

Release 0.1 is built up to the router, the cascoded current mirror and the path-sized switch.
The cap array, the symmetry check and the datasheet of the primitives are not built yet.
None of the fixes below eases a limit of the specification.
The figures in sections 2 and 3 are those given by the review of the plan and by the second reading of it, except where a run of this project is named.
The figures in section 4 come from the review of the change and from the runs that it names.

2 Findings of the review of the plan
------------------------------------

The findings, their fixes and their status are listed in the table below.
Severity is given as rated in the review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 24 24 18

   * - id
     - finding
     - severity
     - fix
     - covering test or run
     - status
   * - R1
     - When a channel is armed only by the other channel, both channels can stay disarmed and neither switch closes.
     - high
     - A channel arms itself while the low-side pair holds its own terminal VP low.
     - The power and noisy benches started from both latch states by .ic at each corner and VRECT, and a start-up run outside CI with VRECT on a capacitor from 0 V.
     - open, part not built yet (pending rows ``unbuilt:rectifier:rect_latch``, ``rectifier:spec:power_ratio`` and ``unbuilt:rectifier:startup_run``)
   * - R2
     - A dummy with gate, source and drain on bulk joins the net of the end strip (OUTP of an ABBA pair, VP or VRECT of a switch) to the bulk.
     - high
     - The dummy's gate goes to the off level, both of its diffusions stay on the end strip's net, and the template writes the dummy with the same connections.
     - LVS of every diff_pair and switch record in ``signoff run signoff/primitives.toml``, including the fewest fingers of each pattern and odd switch finger counts, and the pytest test of the template's dummy lines.
     - covered by LVS of every diff_pair, current_mirror and switch record in ``signoff run signoff/primitives.toml``, by ``tests/test_templates.py`` for the diff pair, ``tests/test_mirror.py::test_template_dummies_on_end_strips`` for the mirror and ``tests/test_switch.py::test_template`` for the switch
   * - R3
     - The quiescent bench reads the VRECT source, which also carries the switch current whenever VP is above VRECT.
     - high
     - The figure is the current returned through VSS, taken in each static state of VP.
     - The quiescent bench prints a positive iq_ua in each state, and the value with the switch on matches the value with it off within leakage.
     - open, part not built yet (pending row ``rectifier:spec:quiescent``)
   * - R4
     - A switch that is too strong for the comparator's offset loses a large share of the charge of each half cycle.
     - high
     - The switch is sized for a window of peak drop, the offset loss and the current budget at 3.3 V enter the budgets, and the binding row power_ratio_mismatch holds the ratio under mismatch.
     - The switch_drop row of the reference switch, the power_ratio_mismatch row in CI, and a 40-sample power run at each corner and VRECT outside CI.
     - drop window covered by the switch_drop row of ``signoff run signoff/primitives.toml`` (met at every corner and both supplies, 100.8 mV to 130.2 mV, in .ci/run at commit 3768ce7 on 2026-12-20) and by ``tests/test_switch.py`` (``test_predicted_drop_in_window``, ``test_bounds_by_hand``, ``test_impossible_window_names_both_widths``, ``test_window_just_past_its_edge``, ``test_table_against_sized_switch``); the rectifier part is open, part not built yet (pending rows ``rectifier:spec:power_ratio_mismatch`` and ``unbuilt:rectifier:mismatch_power_run``)
   * - R5
     - The extreme corners first chosen were the mild pairings of process and temperature.
     - high
     - The extremes are ss at -40 C with wcs passives and ff at 125 C with bcs passives, and the other crossings run once outside CI.
     - Each binding row of the rectifier at ss_cold and ff_hot and at both VRECT, through the locked corners.
     - open, part not built yet (pending rows ``rectifier:spec:delay``, ``rectifier:spec:power_ratio`` and the other ``rectifier:spec`` rows, and ``unbuilt:rectifier:crossings``)
   * - R6
     - The noisy bench takes about 9 min a run, so its row and the latch fault exceed the CI time.
     - high
     - The power and noisy benches start at the steady state by .ic and simulate one period, and one extracted run of each is timed before the short forms are fixed.
     - ``signoff run`` of ``signoff/rectifier.toml`` under 35 min on a 2-core machine, from the check times in report.json.
     - open, part not built yet (pending rows ``rectifier:spec:power_ratio``, ``rectifier:spec:transitions_most`` and ``unbuilt:rectifier:fault_latch_open``)
   * - R7
     - .noise at the bridge's operating point sees a comparator at a rail, and a probe of a net inside the bridge ends in an error under a layout fault.
     - medium
     - A separate rect_comparator held at its trip point gives the noise, and benches probe only ports of the cell they drive.
     - The noise size of the noisy bench within 20% of a stand-alone .noise of the comparator, and the latch fault failing ``spec:transitions_most`` with no ngspice error.
     - open, part not built yet (pending rows ``rectifier:spec:transitions_most`` and ``unbuilt:rectifier:fault_latch_open``)
   * - R8
     - ZC marked the start of conduction, which lags the zero crossing of IP.
     - medium
     - ZC rises at the channel's first fall while armed and falls when ZCO rises, and the stretch row zc_lag records the lag.
     - The power bench prints zc_lag_us at each corner and VRECT.
     - open, part not built yet (pending rows ``unbuilt:rectifier:rect_latch`` and ``rectifier:spec:power_ratio``)
   * - R9
     - A planted short drawn across a second net stops the build in the router's check, so it does not reach LVS.
     - medium
     - The patch adds a Metal2 shape that joins two routed nets after the router's check.
     - On the patched copy ``mekal build`` exits with 0 and the LVS of ``signoff`` reports the two nets merged, through the [[fault]] entry.
     - covered for the primitives by the fault ``router_short`` of ``signoff/primitives.toml`` (patch ``tests/faults/router_short.patch``), which the faults check of ``signoff run`` catches in LVS; the rectifier's own fault is open, part not built yet (pending row ``unbuilt:rectifier:fault_router_short``)
   * - R10
     - trnoise does not repeat under a fixed seed, so a gate on it passes or fails by chance.
     - medium
     - The gate uses trrandom type 2 (Gaussian) sized from .noise, and a trnoise run of the same sizing is kept as a score outside CI.
     - Two runs of the noisy bench print the same figures, and the latch-fault copy fails on five seeds outside CI.
     - open, part not built yet (pending rows ``rectifier:spec:transitions_most`` and ``unbuilt:rectifier:fault_latch_open``)
   * - R11
     - The offset budget left about 1 mV for systematic offset once the sampling error of 40 draws is counted.
     - medium
     - The budget is a true 3 sigma under 6 mV and a systematic offset under 1.5 mV at each corner and VRECT.
     - The offset bench without samples at all six points, then the 40-sample offset row.
     - open, part not built yet (pending rows ``unbuilt:rectifier:rect_comparator`` and ``rectifier:spec:offset``)

2.1 R1 Arming that locks out both channels
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the plan as first written, a channel was armed only when the other channel started to conduct.
From the state with both channels disarmed, which follows power-up and also the .op of a bench with VRECT as a DC source, neither switch closes.
The high side then runs on the drain-to-well diodes of the switches.
The review of the plan reports a power ratio of 0.74 for that state at tt and VRECT = 1.2 V, with ZC static.

A channel now arms itself while the low-side pair holds its own terminal VP low, which happens in each half cycle of the other polarity whatever the latch holds.
No pair of latch states can then keep the bridge disarmed, and no reset is needed at power-up.

The power and noisy benches are run from both latch states (both channels armed, both disarmed) by .ic at each corner and VRECT.
A start-up run outside CI charges VRECT on a capacitor from 0 V.

2.2 R2 End dummies that tie a signal net to bulk
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A row with shared diffusion ends in strips that belong to a signal net.
In an ABBA pair both end strips are drains on OUTP, so a dummy with gate, source and drain on bulk joins OUTP to B.
A switch row joins VP or VRECT to its bulk in the same way, and each such record fails LVS.

A dummy's gate is tied to the row's off level (VSS for NMOS, the well supply for PMOS).
Both of its diffusions stay on the net of the end strip that it shares, so its source and drain are shorted and no signal net meets the bulk.
The template writes each dummy with the same connections, and LVS drops it as a shorted device.

For the diff pair the fix is covered by LVS in ``signoff run signoff/primitives.toml`` on each diff_pair record of the sweep.
These records include the fewest fingers of each pattern (2 per side in one ABBA row, 1 per side and row in the quad) and 8 per side.
The dummy lines that the template writes are covered by the pytest test ``tests/test_templates.py``.
The mirror and the switch are covered in the same way, by LVS of each record and by the template tests in ``tests/test_mirror.py`` and ``tests/test_switch.py``.
The switch records include one finger (switch_ref, switch_n_min, switch_p_flat) and odd counts of 7 (switch_n_long) and 17 (switch_p_wide).
The mirror records include an odd input device of 1 finger with 3 output fingers, and cascodes of 3 and 9 fingers (mirror_n_odd).

2.3 R3 Quiescent current read at the wrong source
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With VP held 50 mV above VRECT = 3.3 V, an armed channel closes its switch and about 100 uA flows from VP into VRECT.
The VRECT source then reads a negative supply current, which says nothing about the channel's draw.

The quiescent figure is the current returned through VSS.
It is taken in each static state, with VP at 0 V, 50 mV below VRECT and 50 mV above VRECT.

The quiescent bench must print a positive iq_ua in each state, and the value with the switch on must match the value with the switch off within leakage.

2.4 R4 Switch too strong for the comparator's offset
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Conduction ends when the switch drop equals the comparator's offset.
The charge lost in each half cycle is therefore about (Vos / D)^2 / 2 of the total, for a peak drop D.
With Vos = 7 mV and D = 20 mV the ratio at 1.2 V falls to about 0.84 with the planned supply current, and with 10 mV against 10 mV it falls to 0.41.
The on-resistance per width moves from 18 kOhm um (ss, 125 C, 1.2 V) to 3.3 kOhm um (ff, -40 C, 3.3 V), so a switch sized at the slow corner alone has half that drop or less at the other corners.
A power row run without mismatch does not show this loss.
At 3.3 V the 0.85 row also leaves only 2.2 uA of supply current per channel.

The switch width follows from the path current and a window of peak drop.
The drop must be at least 50 mV at ff, 125 C and 3.3 V, and under 250 mV at ss, -40 C and 1.2 V.
The offset loss and the current budget at 3.3 V are part of the budgets.
The binding row power_ratio_mismatch holds the ratio at 0.85 or more over 5 fixed-seed samples at tt and each VRECT.

The reference switch is held to the switch_drop row (50 mV to 250 mV) at 1.2 V and 3.3 V.
The switch generator sizes every record over all five processes at -40 C, 27 C and 125 C and both supplies, and draws the geometric mean of the two bounds (section 4).
The tests named in the table above check the sizing against figures worked from the table's values, at a window just past its edge and against an ngspice run of the sized switch.
The power_ratio_mismatch row runs in CI.
A 40-sample power run at each corner and VRECT, outside CI, is compared with (Vos / D)^2 / 2.

2.5 R5 Mild pairings taken as extreme corners
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

An NMOS and a PMOS threshold in series need about 1.34 V at ss and -40 C, but only 0.87 V at ss and 125 C.
At VRECT = 1.2 V such a stack (latch and driver inverters, diode-connected bias branches, start-up) runs out of headroom only at the cold slow corner.
PMOS leakage at 3.3 V is 14 pA/um at ff and 125 C, against 0.1 pA/um at ff and -40 C.
The corners first chosen as extremes paired slow with hot and fast with cold, and missed both cases.

The extreme corners are ss at -40 C with wcs resistors and capacitors, and ff at 125 C with bcs resistors and capacitors.
The other crossings (ss hot, ff cold, sf, fs, and passives against transistors) are run once outside CI.

Each binding row of the rectifier is held at ss_cold and ff_hot at both VRECT, through the locked corners.

2.6 R6 CI time of the noisy bench
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

trnoise and trrandom place a breakpoint at each noise step.
The review of the plan reports 28 s per simulated ms for a circuit of 122 devices and 2,204 parasitic elements with a 0.5 us step, so one run of 20 ms takes about 9 min.
Six runs for the transitions row and six more for the latch fault exceed the CI limit on two cores.

The power and noisy benches start at the steady state by .ic and simulate one period of 10 ms.
The noise step follows from the comparator's bandwidth (section 3.3).
One extracted run of each bench is timed before the short forms are fixed, against a budget of 2 min (power) and 3 min (noisy) on one core.

``signoff run`` of ``signoff/rectifier.toml``, with its faults and short benches, must finish in under 35 min on a 2-core machine, as read from the check times in report.json.

2.7 R7 Noise of a saturated comparator and probes of inner nets
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At the bridge's operating point IP is zero and VP is far from the trip point.
The comparator then sits at a rail, and .noise reports an input-referred noise far too high.
Under a layout fault only nets labelled in the top cell can be probed, so a probe of the comparator output inside the bridge ends the run in an error, which does not count as a catch.

A separate rect_comparator in the noisy deck, held at its trip point, gives the noise.
Benches probe only ports of the cell that they drive.

The noise size printed by the noisy bench must lie within 20% of a .noise run of the comparator alone.
The latch fault must fail ``spec:transitions_most`` with no ngspice error.

2.8 R8 ZC at the start of conduction
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At VOC = 2 VRECT the terminal swings from -VRECT to +VRECT, which ends 90 degrees after the zero crossing of IP.
A ZC set at the comparator's first rise therefore lags the zero crossing by 2.5 ms, and the lag changes with VOC / VRECT.

ZC rises at the channel's first fall while armed, which is the end of conduction and lies at the zero crossing of IP.
It falls when the other channel's ZC rises (input ZCO).
The stretch row zc_lag holds the lag to 100 us or less.

The power bench prints zc_lag_us at each corner and VRECT.

2.9 R9 Planted router short stopped before LVS
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The router refuses a wire that comes within spacing of another net.
A patch that routes across a second net therefore stops the build, and a crash does not count as a catch.

The patch adds a Metal2 shape that joins two routed nets after the router's check, so the build completes.

On the patched copy ``mekal build`` must exit with 0, and the LVS of ``signoff`` must report the two nets merged, through the [[fault]] entry of the short.

For the primitives this is the fault ``router_short`` of ``signoff/primitives.toml``.
Its patch, ``tests/faults/router_short.patch``, adds a Metal2 strap from the IN gate bar to the X1 track of every current_mirror record after the router has joined both nets.
The fault's build runs ``mekal build`` from the patched sources, and the faults check of ``signoff run signoff/primitives.toml`` passes only if LVS then fails.

2.10 R10 Noise that does not repeat
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The review of the plan reports three ngspice 45 runs of one deck with .option seed = 7 that gave three different trnoise waveforms, while trrandom repeated.
A gate on trnoise would pass or fail by chance, and whether the planted open latch chatters would depend on the draw.

The transitions gate uses trrandom type 2 (Gaussian), with the rms and the step sized from .noise.
A trnoise run of the same sizing is kept as a score outside CI.

Two runs of the noisy bench must print the same figures.
The latch-fault copy must fail on five seeds, in a run outside CI.

2.11 R11 Room for systematic offset
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The offset row holds the mean plus and minus 3 sample sigmas of 40 draws, with the same seeds at each corner.
For a true 3 sigma of 7 mV, one set of 40 draws in 20 reads 8.3 mV, and the sample mean scatters by 0.37 mV.
That leaves about 1.1 mV of the 10 mV limit for systematic offset.

The comparator's budget is a true 3 sigma under 6 mV and a systematic offset under 1.5 mV at each corner and VRECT.

The offset bench runs without samples at all six points (three corners at two values of VRECT), and then the 40-sample offset row runs.

3 Cases from the second review
------------------------------

A second reading of the plan gave three more cases, all in the rectifier.
Nothing was simulated for them, because the rectifier is not built yet.
The cases, the rules adopted for the design and their status are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - case
     - rule adopted
     - status
   * - S1
     - A noise glitch at turn-on disarms the channel for the half cycle, and the transitions rows still pass.
     - The latch ignores comparator falls for a blanking time after the first rise, and the noisy bench fails a ZC edge far from the zero crossing of IP.
     - open, part not built yet (pending rows ``unbuilt:rectifier:rect_latch`` and ``rectifier:spec:transitions_most``)
   * - S2
     - Both ZC outputs stay high for good once they power up high.
     - ZC is cleared by level while ZCO is high and the channel is armed, and a noisy run starts with both ZC high.
     - open, part not built yet (pending rows ``unbuilt:rectifier:rect_latch`` and ``unbuilt:rectifier:startup_run``)
   * - S3
     - Noise sized by the open-loop bandwidth of the comparator is too small and too slow to cause chatter.
     - The noise bandwidth is the comparator's unity-gain frequency, or 0.35 / delay where that is higher.
     - open, part not built yet (pending row ``rectifier:spec:transitions_most``)

3.1 S1 Glitch at turn-on
^^^^^^^^^^^^^^^^^^^^^^^^

At VRECT = 1.2 V and VOC = 2.4 V, VP reaches VRECT just after the peak of IP and rises at about 33 uA / 22 nF = 1.5 mV/us.
Noise trips the comparator, and a dip of 1 mV to 2 mV within the next microsecond makes it fall again.
That fall is the first while armed, so the switch opens, the channel disarms and ZC rises about 2.5 ms ahead of the zero crossing.
VP then climbs until the body diode of the switch conducts near VRECT + 0.6 V, which costs about half of the energy of that half cycle.
The window still counts one transition, so both transitions rows pass.

The latch ignores comparator falls for a blanking time of about 20 us after the first rise.
The noisy bench fails any ZC edge that lies more than 0.5 ms from the zero crossing of IP.

3.2 S2 Both ZC outputs high at power-up
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Each ZC rises only at its channel's first fall while armed, and falls only at a rising edge of ZCO.
With both outputs high no rising edge arrives, so both stay high.
Reading ZCO as a plain level does not help, because in normal running the other ZC is still high when this one must rise.
The benches start from both channels armed and from both disarmed, which leaves the ZC states unset, and a start-up run reaches only the state that its ramp gives.

ZC is cleared by level while ZCO is high and the channel is armed.
A noisy run starts with both ZC high and counts transitions from the first full period on.

3.3 S3 Noise bandwidth of the comparator
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The noise is sized from the comparator's own bandwidth, and the open-loop -3 dB point is one reading of that term.
Take a comparator with 80 dB of gain, a 10 kHz pole (which can still meet the 1 us delay) and 130 nV/rtHz at its input.
The bench then applies 3 x 13 uV = 39 uV rms, changing every 50 us.
Near the zero crossing a peak drop of 50 mV moves 1.6 mV in 50 us, and at turn-on VP moves 75 mV in that time, so no noise step can cause a second crossing.
A latch that miscounts under real chatter would then pass both transitions rows.
The comparator responds to noise up to about 1 MHz, where the same sizing gives 390 uV rms in steps of 0.5 us.

The bandwidth used for both the noise integral and the time step is the comparator's unity-gain frequency, or 0.35 / delay where that is higher.

4 Review of the switch's path current
-------------------------------------

The plan gives the switch one path current, and the row switch_drop holds its peak drop within 50 mV to 250 mV at 1.2 V and 3.3 V at every corner.
The first characterisation measured the current per width with the bulk tied to the source and the gate driven by the supply.
With one current at both supplies no width met the window at any characterised L.
For sg13_hv_pmos at L = 0.4 um and 0.1 mA the upper bound needed at least 11.45 um (ss, -40 C, 1.2 V) and the lower bound allowed at most 8.99 um (ff, 125 C, 3.3 V).
At ss, -40 C and 1.2 V the overdrive is about 0.5 V, so the current at 250 mV is only 3.0 times the current at 50 mV, while the spread between the strongest and the weakest point at 50 mV is 3.9 (p) to 5.6 (n).

The switch carries the element's current IP.
At the plan's operating point VOC = 2 VRECT its peak is 2 pi f CP VOC, which is 27.6 uA per volt of VRECT (33.2 uA at 1.2 V and 91.2 uA at 3.3 V).
The record's path current was therefore made a current at each supply, and the bench drives 27.64 uA per volt of its supply.
A single number still means the same current at every supply.
The limits are unchanged.

The change was put to an independent review after the first sizing had been built, with only the plan, the locked limits and the change with its measurements as input.
Its findings, each shown by a worked case or an ngspice run of one transistor at schematic level, are listed in the table below.
C1, C2 and C5 changed the design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - finding
     - severity
     - fix
     - covering test or run
   * - C1
     - The p switch is strongest at ff and -40 C, not at ff and 125 C. At 3.3 V, 91.2 uA and 5.58 um it drops 54.2 mV there against 74.2 mV at ff and 125 C, so a width sized over the locked corners alone can reach 37 mV in use.
     - medium
     - The table of current per width covers every process (tt, ss, ff, sf, fs) at -40 C, 27 C and 125 C, and the generator takes its bounds over all of them.
     - ``tests/test_switch.py::test_bounds_by_hand`` (the bounds come from ss at 125 C and ff at -40 C, and the locked corners alone would allow 20% more width) and ``test_predicted_drop_in_window`` over the 30 points of each sweep record.
   * - C2
     - The n switch is weakest at 1.2 V at ss and 125 C. An n record at L = 0.45 um with the reference currents, sized over the locked corners to 1.46 um, drops 260 mV there.
     - medium
     - As C1.
     - As C1; switch_n_min is that record, now drawn 1.21 um wide.
   * - C3
     - With one current at both supplies the two bounds scale together, so an empty window stays empty at every current, and a geometric mean of crossed bounds would fail both.
     - low
     - A record whose window no width meets is refused with the width that each bound needs, and nothing is written.
     - ``tests/test_switch.py::test_impossible_window_names_both_widths`` and ``test_sweep_file_refuses_impossible_window`` (``tests/cases/switch_impossible.toml``).
   * - C4
     - The drop that sets the offset loss follows VOC, not VRECT. With VRECT held at 3.3 V and VOC = 4.4 V the peak of IP is 60.8 uA, the drop 35.7 mV at ff and -40 C, and the offset share 4.4% against the 1.1% of the budget.
     - low
     - VOC = 2 VRECT is the design condition of the switch and of the power rows. A power run at a lower VOC / VRECT is to be made outside CI with the rectifier.
     - open, part not built yet (rectifier); no row of the locked specification holds a VOC other than 2 VRECT.
   * - C5
     - The first bench held the source at the supply with the bulk tied to it. In the channel the bulk and B sit at VRECT and A rises above it by the drop, so the gate drive is VRECT plus the drop and the body is forward biased. The bench read 123.4 mV where the channel gives 85.3 mV (ss, -40 C, 1.2 V).
     - low
     - The switch_drop bench and the characterisation both force the current into A with B and BULK at the rail, as in the channel.
     - ``tests/test_switch.py::test_table_against_sized_switch`` compares the bench on the sized switch with the table, which uses the same set-up.

With the table over all corners and the channel's set-up, the reference switch (sg13_hv_pmos, L = 0.4 um) is sized between 2.58 um (ss, 125 C, 3.3 V) and 5.88 um (ff, -40 C, 3.3 V) and drawn 3.895 um wide in one finger.
On that set-up one current of 0.1 mA at both supplies would also meet the window for this switch, between 5.84 um and 6.45 um.
The current at each supply was kept because it is the current that the switch carries in the rectifier at 1.2 V.

The widths of this section come from the switch generator and the table ``mekal/data/ron_w.toml`` as written by ``make switch-table`` at commit e8667a3 (2026-12-20).
The figures of the first paragraph come from the first table, measured with the bulk tied to the source, which was not kept.
