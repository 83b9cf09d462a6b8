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
Section 5 holds the review of release 0.1 as a circuit designer would read it, findings P1 to P6.
Section 6 holds the review of the work order for the latch and the channel, findings K1 to K5, whose parts are not built yet.
Section 7 holds the review of the comparator's schematic, findings F1 to F3, and F4 from a later run of its delay deck.
Section 8 holds the reading of the tests closest to the rectifier, findings T1 to T8.

Release 0.1 is built, with its five primitives, the router, the own symmetry and enclosure checks (``mekal check``) and the datasheet of the primitives.
None of the fixes below eases a limit of the specification.
The figures in sections 2 and 3 are those given by the review of the plan and by the second reading of it, except where a run of this project is named.
The figures in section 4 come from the review of the change and from the runs that it names.
The failing cases of section 5 are those that the review of release 0.1 reports, and its fixes and figures come from the runs that it names.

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
     - the systematic offset is held at all six points by the project row offset_systematic of ``signoff/rectifier.toml`` and the 40-sample row offset is met on the schematic (``doc/rect_comparator.rst``); the row stays open until the layout is extracted (pending row ``rectifier:spec:offset``)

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
The template writes each dummy with the same connections, and LVS compares it as a device like the others.
On a copy of commit 261d2f8 (2026-12-20) with the Metal1 from each dummy gate to the tie left out, ``signoff run --only lvs`` failed every pair, mirror and switch record.

For the diff pair the fix is covered by LVS in ``signoff run signoff/primitives.toml`` on each diff_pair record of the sweep.
These records include the fewest fingers of each pattern (2 per side in one row, 1 per side and row in the quad) and 8 per side.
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
     - the comparator's noise bench prints the bandwidth, the rms and the step (project rows noise, noise_bw and noise_step of ``signoff/rectifier.toml``); the noisy bench is not built yet (pending row ``rectifier:spec:transitions_most``)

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

5 Review of release 0.1
-----------------------

Release 0.1 was read by a reviewer who had no part in it, with short runs on a copy of main at commit fa588bd.
150 random legal records (30 of each generator, seed 20261221) were also built and run through the DRC and LVS of ``signoff`` and through ``mekal check``.
Four binding rows were added to the locked limits of the primitives (pair_drain_balance, mirror_ratio_low, switch_drop_bounds and cap_ratio_unequal), and no limit was eased.
The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 22 16

   * - id
     - finding
     - severity
     - fix
     - covering test or run
     - status
   * - P1
     - The one-row pair is matched at its gates but not at its drains. Side A owns both row ends, so OUTP carries both end strips and the dummies' diffusion.
     - medium
     - One row is drawn as two islands, the second with its sides exchanged, and every Metal2 track runs the length of the cell.
     - Row pair_drain_balance (within 5 %), and ``tests/test_pair_estimate.py::test_drain_capacitor_sign_and_size`` for the figure's sense.
     - fixed, row met
   * - P2
     - The mirror is held at 1 uA, 20 times the comparator's branch current, and misses its ratio at 50 nA and 3.3 V.
     - medium
     - The bench's cascode bias is two stacked diodes fed by the input current, in place of a copy of the cascode over a triode device.
     - Row mirror_ratio_low at 50 nA, 1.2 V and 3.3 V, ``make mirror-vcas`` for the cause, and ``tests/test_mirror_bench.py::test_bias_headroom_of_input_cascode_at_50n``.
     - fixed, row met
   * - P3
     - The switch's width is bounded at ff, -40 C and ss, 125 C, which no corner ran.
     - low
     - None needed in the design. The bounding points are now held by a row.
     - Row switch_drop_bounds, at -40 C and 125 C for each process of the corners and both supplies.
     - met
   * - P4
     - A 1:8 cap array reads 1:3.86, because every group's Metal4 track spans the whole array under the BOT sheet.
     - high for any use of a ratio
     - Each unit has its own track, a TopMetal1 mesh on BOT surrounds every plate alike, and the spines stand clear of BOT.
     - Row cap_ratio_unequal on the 1:8 reference array, and the project row caps_quad_ratio.
     - fixed, rows met (section 5.4)
   * - P5
     - Of 150 random legal records, 12 break the kit's DRC deck (M2.c1, TV1.b) and 5 switch records stop the drawing with a Metal2 short.
     - high
     - Mend the generators so that each record is drawn clean or refused with its parameter named.
     - The 17 records kept as cases in ``tests/cases/random/records.toml``, each drawn clean or refused (``tests/test_cases_random.py``, ``make cases``).
     - fixed (sections 5.4 and 5.5)
   * - P6
     - The mirror's centroid is stated and not checked, a test repeats a row that ``signoff`` judges, and the documents call built parts unbuilt.
     - low
     - ``mekal check --mirror`` with a planted moved finger, the test's limit assertion dropped, and the documents corrected.
     - ``tests/test_check_mirror.py``, ``tests/test_faults_mirror.py`` and the fault ``mirror_finger_moved`` of ``signoff/primitives.toml``.
     - fixed

The figures of the fixes below come from the datasheet's run of ``signoff run signoff/primitives.toml`` (2026-12-20 21:04 UTC, commit a7d2672), which ended in SIGNOFF OPEN with cap_ratio_unequal as its only open primitives row, except where another run is named.

5.1 P1 Drain balance of the one-row pair
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In one ABBA row of shared diffusion the end runs of fingers are odd and the inner runs even.
A side that owns one row end therefore owns an odd count of fingers, so with an even count per side one side owns both ends.
In pair_n_abba_ref OUTP carried both end strips and the diffusion of both dummies.
Extracted at tt, with each drain driven alone at the bench's bias, OUTP saw 23.0 fF and OUTN 15.1 fF, a difference of 41 % of their mean (``signoff sim`` on commit 2ad26b5).
The centroid check passed, and the DC offset bench can't see the difference.

A row with TAIL at both ends needs runs of two fingers throughout, which no common centroid of 2, 6 or 10 fingers per side allows.
The row is therefore drawn as two islands of Activ side by side, each with its own dummies.
The first island takes the order ABBA cut off after the count of fingers of one side, and the second takes the same order with A and B exchanged.
The sides then have equal sums of finger places, and each strip, end strip and dummy of one drain has its counterpart on the other.
Where the count per side is 2, 6 or 10 the halves are palindromes, OUTP owns the outer ends of both islands and OUTN the inner ends, so each Metal2 track and bar runs the whole length of the cell.
With tracks that stopped at their own strips the reference read 1.8 % at tt, from TAIL running beside OUTP alone to the west pin.
With TAIL taken to both ends it read 0.006 %, but pair_n_abba_min still read 12 %, because its OUTP track spanned both outer ends and its OUTN track only the middle.
pair_n_abba_ref grows by 3.35 um in width, from 190.64 um2 to 212.49 um2.

After the fix the extracted reference pair gives 24.31 fF on both drains at tt, and pair_drain_balance reads at most 0.00035 % (ff_hot).
In scratch runs of the same bench on other NMOS records (``signoff sim`` on commit 261d2f8, tt, not kept), pair_n_abba_min read 2.5 %, pair_n_abba_long 0.82 % and the quad pair_n_quad_min -3.5 %.
Only the reference record is held to the row, and the cause of those smaller differences was not traced.
The sense of the figure was checked on the schematic, where 2 fF added to OUTP reads +9.613 % and 2 fF on OUTN -9.613 %, as 2 fF over the mean gives.
The 40-sample stretch figure pair_sigma moved from 1530 uV to 2022 uV with the new placement.
With 300 samples at tt (``signoff sim ... --samples 300`` on commits 2ad26b5 and a7d2672) it reads 1696 uV before and 1798 uV after, which lies within the scatter of such an estimate (about 4 % for 300 samples and 11 % for 40), so the 40-sample change is mostly sampling.
pair_offset and the centroid check still pass, and the planted moved finger (``tests/faults/finger_moved.patch``, now moving a finger of the first island) still prints 0.1725 um.

5.2 P2 Mirror ratio at the rectifier's branch current
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The review's run at 50 nA gave 0.053 %, -0.023 % and 0.201 % at 1.2 V, but 0.676 % (tt), 0.512 % (ss_cold) and 0.836 % (ff_hot) at 3.3 V.
The bench's VCAS came from a copy of the input cascode over a triode device, which in weak inversion holds the mirror devices' drains only about UT ln 25 above their sources.
The sweep of ``make mirror-vcas`` on the schematic (commit 8c04bdb) showed X1 at 86.5 mV (tt) and 102.4 mV (ff_hot), so the mirror devices were not saturated.
The output cascode's finite gain turned the 1.13 V between OUT and IN into about 5 mV between X2 and X1, and each millivolt moved the ratio by about 0.13 %.
With VCAS forced so that X1 reached about 7 UT, the error fell to 0.088 % (tt) and 0.086 % (ff_hot) with almost the same X2 - X1, so neither the cascode's gain nor leakage at 125 C set it.

VCAS now comes from two stacked diodes fed by the input current, each six times as wide as the input cascode and the input device.
In weak inversion they hold X1 about 112 mV below IN at tt, whatever the current.
mirror_ratio_low reads -0.014 % to 0.113 % (ff_hot, 3.3 V), and mirror_ratio at 1 uA at most 0.107 % (ff_hot).
At 1 uA and 1.2 V, which no row holds, the output at half the supply leaves the output cascode's saturation at ss_cold (-0.45 %), as doc/primitives.rst section 3.6 states.

5.3 P3 Bounding points of the switch
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The switch generator takes the least width from ss at 125 C and the most from ff at -40 C, and no corner of the limits pairs those.
The row switch_drop_bounds now holds the window at -40 C and 125 C for each process of the corners and both supplies.
It reads 75.69 mV (ff, -40 C, 3.3 V) to 167.10 mV (ss, 125 C, 3.3 V), inside the window of 50 mV to 250 mV.
The datasheet lists every value of it by corner, temperature and supply.

5.4 P4 Ratio of unequal cap groups
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Each active row carried one Metal4 track per group under the BOT sheet, between shields on BOT, and every track spanned the whole row.
The wiring from each top plate to BOT was therefore about the same for every group.
With the new bench, caps_1_8 read -51.81 % (tt), -50.00 % (ss_cold) and -53.75 % (ff_hot) against 8, and caps_quad -0.77 % to -0.79 % (``signoff sim`` on commit fd024a1).

Each unit now has its own track of the full row, and its Metal5 island spans every track and shield of the row.
In a scratch extraction where every unit was its own group, a unit at the edge of the grid gained 0.34 fF to 0.49 fF for each side that faced a dummy, because its plate faced a plate on BOT while an inner unit faces plates of other groups.
With per-unit tracks alone, cap_ratio_unequal read +1.38 % at tt.
A TopMetal1 mesh on BOT between all units gives every plate the same surroundings, and the spines stand 8 um clear of BOT, the side reach of the extraction, because the nearest spine gained 0.12 fF at 4 um.
The tracks are spread over the row height, and the grid stands upright so that a row carries fewer tracks.
Cell areas grow by a factor of 1.1 (caps_largest) to 3.0 (caps_least), and the wiring per group of caps_ref rises from 96.4 fF to 129.2 fF.

In the run of 2026-12-20 23:10 UTC on commit 303f98e (SIGNOFF PASS), cap_ratio_unequal reads at most +0.0078 % (ff_hot), caps_quad_ratio +0.0234 % and cap_ratio 0.
On the schematic, one TOP2 unit 4.5 um long reads +1.542 %, as the area and perimeter figures give.

The four cap records of the random draw failed TV1.b because each TopVia1 cut centre was rounded to the grid on its own, so pitches of 0.835 um to 0.845 um left some cuts 0.415 um apart.
The cut row is now laid in whole grid steps from one rounded first centre, the four records draw clean (``tests/cases/caps_tv1b.toml``), and caps_long, with caps_26's values, joins the sweep.

5.5 P5 Records that break the kit deck or stop the drawing
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The 17 records of the review's random draw are kept in ``tests/cases/random/records.toml``, each with the outcome that ``tests/test_cases_random.py`` holds it to.
``make cases`` builds them with ``mekal build --keep-going``, which writes the records that draw and names each refused one, and runs ``signoff run tests/cases/random/signoff.toml --only drc,lvs`` on the drawn cells.

The eight M2.c1 records of the pair, ring and mirror generators had gate lengths of an odd count of 5 nm steps.
Each finger's centre then fell between grid points, the Via1 cut was rounded one way and the end of the gate bar's Metal2 track the other, and 45 nm of endcap were left.
The track ends are now taken from the cuts as drawn, plus Mn.c1, for the bar tracks and the strip tracks alike.
Three switch records had Metal2 tracks of an odd count of 5 nm steps, whose two edges were rounded apart and left 0.235 um where 0.24 um is needed.
Track widths now round up to a whole count of 10 nm (``tech.centred_width``) in the switch, the rows and the router.
switch_109 laid its G track onto B, because the least finger width counted the Via1 cuts but not the space from a wide track to the gate bar's track (Mn.e); that space now enters the least width, and the record draws 158 fingers of 5.585 um.
switch_105 is refused with ``current_ma`` named, because no row of fingers wide enough for its 2.48 um tracks keeps each strip's Metal1 within 0.36 mA.

All 12 other records of these generators now pass DRC and LVS, and the GDS of the sweep's 31 cells of that time was unchanged by the mends (XOR empty on every layer).
``tests/test_row_tracks.py`` holds each mended rule at its limit.
Five of the mended records take paths that the sweep had not, and were added to it as pair_p_quad_odd, ring_sub_pmos_odd, mirror_p_inter, switch_p_round and switch_p_tracks.

5.6 P6 Checks and documents
^^^^^^^^^^^^^^^^^^^^^^^^^^^

``mekal check --mirror`` finds the input and output devices of the mirror row by the drain of each finger, because the input cascode joins X1 to IN and the output cascode joins X2 to OUT.
With the pattern centroid each device's gate-area centroid must lie on the row's axis within 5 nm, and with the pattern interdigitated it must lie within 5 nm of its place in the order.
The planted fault ``tests/faults/mirror_finger_moved.patch`` moves the first finger of every mirror row one gate pitch out, and the check prints 0.2975 um for mirror_ref, as (2.0 um + 0.38 um) over 8 output fingers gives.
``tests/test_mirror_bench.py`` no longer asserts the limit of mirror_ratio and keeps the comparison of the bench's scale with a hand figure.

6 Review of the channel's work order
------------------------------------

The plan's sections on the channel and the work order for the latch and the channel were read by one reviewer hunting faults at limits, errors and mode changes, with short runs of single hv devices and an inverter.
The cases and figures below are that review's.
The findings, the rules adopted for the design and their status are listed in the table below; the status is that of the channel's schematic (``doc/rect_channel.rst``), whose layout is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - case
     - severity
     - rule adopted
     - covering test and status
   * - K1
     - At the end of every conduction ZCO is still high and the channel still armed when ZC is set, so a level clear of ZC (S2) races ZC's own set; if the clear wins, both ZC freeze and transitions_least reads 0.
     - high
     - The level clear acts only while the switch has not yet turned on in the half cycle.
     - The sequence bench holds ZCO high from before the channel's rise until after its fall. The clear of ZC waits for the turned-on flag ton, which only VP held low resets, and the sequence rows count four ZC rises and four falls on the schematic (stretch rows until the layout exists); the bridge's transitions rows are still open (``rectifier:spec:transitions_least``).
   * - K2
     - A switch left on at power-up joins VRECT to VSS through the low-side pair; the hv PMOS alone carries 44 uA at ss, -40 C and 1.2 V and about 0.9 mA at 3.3 V with its gate and drain at 0 V.
     - high
     - The switch is held off by level while VP is low, whatever the latch holds.
     - A run of the hold-off bench (``benches/rect_channel/holdoff.sp``, a third channel of the sequence bench before) that pulls VP to 0 V while the latch holds the switch on, and the quiescent bench's VRECT current at VP = 0 V against its VSS figure. The driver's output NAND takes VP itself, and both figures read leakage on the schematic (rows hold_off and switch_off_leakage); the layout is still open (``rectifier:spec:quiescent``).
   * - K3
     - A one-period run started at a peak of IP with the conducting channel disarmed conducts through the well diode for that half cycle, reads about 0.81 at 1.2 V, and gives transitions_least 0 for a correct design.
     - high
     - Latch-state runs start at a zero crossing of IP, last 12.5 ms and count from 2.5 ms.
     - The power and noisy benches from both .ic states; open, part not built yet (pending rows ``rectifier:spec:power_ratio`` and ``rectifier:spec:transitions_most``).
   * - K4
     - An inverter trips at 0.60 V at 1.2 V and at about 1.55 V at 3.3 V, so a current-into-capacitor delay tripped there moves by 2.6 times with VRECT and leaves a factor of 1.5 of the 10 us to 40 us window for everything else.
     - medium
     - The blanking delay follows R times C, its current set by a threshold across a resistor and its trip at the same kind of threshold.
     - The blanking time row at every corner and both VRECT, and a hand estimate at both VRECT. The timer charges its capacitor with the current that its threshold drives through its resistor, so the time is R times C; the schematic reads 11.5 us to 35.3 us over the corners (signoff runs of bce01b6 and 0e682c4) and 8 % to 12 % above C V(t) over the charging current read from the run at tt, which lies about 1 % above R times C (``doc/rect_channel.rst``, section 4.4); the layout is still open (``unbuilt:rectifier:rect_latch``).
   * - K5
     - With VP held at VRECT + 50 mV from the start the channel was never armed, so an operating point may settle disarmed and the on-state quiescent figure proves nothing.
     - medium
     - Each quiescent state is reached by a transient, with VP from 0 V to its level and held past the blanking time.
     - At VRECT + 50 mV the VP source must show the switch on. The schematic shows it on at every corner at 3.3 V (35 uA to 45 uA, signoff run of bce01b6) and at 1.2 V; the layout is still open (``rectifier:spec:quiescent``).

7 Review of the comparator
--------------------------

The comparator's schematic (``doc/rect_comparator.rst``) was read by one reviewer who had no part in it, for its use in the channel, with short ngspice runs of the rendered netlist on commit f22c328 (2026-12-20).
It reported only faults that its runs showed, and also what came out fine.
Its findings F1 to F3 and the later finding F4 are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - case
     - severity
     - fix
     - covering test and status
   * - F1
     - At VRECT = 3.3 V the output stalls near 2.2 V while it crosses, because the output inverter is short and XKR and XKS conduct together, and the comparator draws 64 uA (tt) to 81 uA (ff_hot) over a few microvolts of input. On the slow falling crossing at the end of conduction with noise at the input, the reviewer estimates about 2.4 uA a channel, above what the 0.85 power row leaves at 3.3 V.
     - medium
     - Limit XKR's current and lengthen the output inverter; a first try cut the peak to 3.4 uA but slowed the falling edge at ss_cold and 3.3 V to 1.19 us, over the 1 us limit, so the sizing is open.
     - ``tests/test_comparator_review.py::test_trip_current_at_3v3`` (at most 5 uA, tt and ff_hot), listed as misses in ``signoff/pending``; open.
   * - F2
     - With VP far below VRECT the tail node collapses, because the INN device takes the whole tail current while its folding source supplies only 0.73 of it. A step from 0 V to 15 mV below VRECT followed by a 1.5 mV/us ramp trips at +7.3 mV (ss_cold, 1.2 V), against +3.9 mV from the same ramp alone.
     - low
     - Keep the tail node from collapsing, for example with keep-alive currents into f1 and f2.
     - ``tests/test_comparator_review.py::test_trip_after_a_step_from_zero`` (at most 5 mV), listed as a miss; open. The element's own rise from 0 V trips at +3.7 mV to +14 mV at ss_cold, 1.75 us to 2.8 us after the crossing.
   * - F3
     - While VRECT ramps from 0 V with VP at 0 V, OUT is high from 0.30 V to 0.57 V of VRECT at tt and up to 0.79 V at ss_cold, until the reference starts.
     - low
     - The latch and driver must hold the switch off while VP is low (K2), which covers this state.
     - A channel start-up run with VP at 0 V showing the switch's gate off through the whole ramp; open, part not built yet (pending row ``unbuilt:rectifier:startup_run``).
   * - F4
     - The usual 100 mV input step ending 10 mV past the trip misses 1 us at tt, 3.3 V and ss_cold, because the starved folding node collapses (F2).
     - medium
     - None yet.
     - Open, pending row ``rectifier:spec:delay``.

The reviewer found no chatter on slow ramps (one transition each way at 1.5 mV/us rising and 0.03 mV/us falling at tt, ss_cold and ff_hot), a DC hysteresis under 20 uV, normal recovery after INP at -0.7 V or VP above VRECT for 1 ms, no glitch when VRECT and INN step by 100 mV together, and start-up at -40 C under ramps of 100 ms and 1 s.


8 Reading of the tests
----------------------

The tests closest to the rectifier were read at commit 68df653 for tests that cannot fail or prove less than they say (files read, nothing run).
Each finding was mended so that the wrong case it names now fails, on a stand-in, on a planted copy or on a case written for it.
The findings and their tests are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - case
     - mend
     - covering test
   * - T1
     - A listed miss was an expected failure for any exception, so a comparator that never trips, a missing ngspice or a patch that no longer applies was booked as the listed miss.
     - ``tests/conftest.py`` marks a listed miss as an expected failure of a failed assertion only. The open-feedback fixture and the review tests' netlist reader raise errors, not assertions, for a build or record that fails.
     - ``tests/test_misses.py::test_only_a_failed_assertion_counts_as_a_listed_miss`` runs three listed cases in their own pytest: a failed assertion is an expected failure, and another exception and a pass each fail the run.
   * - T2
     - The enclosure check takes the largest tie as the guard ring, but every sketch drew one tie, so ``min`` in place of ``max`` passed.
     - Sketches with two ties.
     - ``tests/test_check.py``: an open outer ring round a closed inner ring must fail and a closed ring beside a small tie must pass, each with the ties drawn in both orders. ``tests/test_faults_enclosure.py`` applies ``tests/faults/enclosure_smallest_tie.patch`` (``min`` in place of ``max``) to a copy and shows that both sketches tell the copy from the check.
   * - T3
     - The open-feedback test ran the patched copy only and asked for more turn-ons, so a bench that counts too many with or without the fault passed.
     - The test runs the unpatched channel at the same point as a control, and the faulted count is pinned.
     - ``tests/test_channel.py::test_open_feedback_deck_counts_a_correct_channel`` (exactly 2 turn-ons and 2 ZC rises) and ``test_open_feedback_conducts_again`` (exactly 4), both on ``tests/cases/channel/open_feedback.sp`` at tt, 1.2 V.
   * - T4
     - No test read driver_us, and its row had no lower limit, so a wrong edge gave a negative delay that passed.
     - The stand-in's gate follows its latch through a planted lag tdrive, and its comparator output is read on the scale of VRECT. The project row driver has a least value of 0.
     - ``tests/test_channel_benches.py::test_sequence_reads_the_planted_channel`` compares driver_us with tcmp (1 - log2(10/9)) + tdrive within 2 % at three plantings (0, 0.3 us and 0.05 us).
   * - T5
     - The datasheet generators checked the worst value against values.csv but copied the place beside it, so a worst value printed beside the wrong corner passed.
     - ``doc/datasheet.py`` finds the place of least margin in values.csv and refuses a table whose place differs. Both generators print the place found.
     - ``tests/test_channel_datasheet.py`` and ``tests/test_comparator_datasheet.py``: a table with only the place changed is refused, and unequal values in both orders print the right place.
   * - T6
     - The quiescent bench's off test and the sequence bench's switch reading were tried only with switches of about 80 times their thresholds, so a threshold ten times too high passed.
     - Stand-in switches near each threshold.
     - ``tests/test_channel_benches.py::test_quiescent_off_test_at_its_threshold`` (roff of 0.95 and 1.05 over gsw, 50 mV below VRECT) and ``test_sequence_switch_test_at_its_threshold`` (ron of 0.5 and 2 over gsw). The sequence bench's reading resets over 10 nA, 5 % of the threshold current at 20 mV across, so a switch within 10 % of the threshold flickers, and the cases lie a factor of 2 either side.
   * - T7
     - The kit switch test held the on-current within the row's own window of a factor of 2, so 30 uA read as 58 uA passed.
     - The on-current is compared with the switch table.
     - ``tests/test_channel_benches.py::test_benches_read_a_kit_switch``: the current at VRECT + 50 mV within 10 % of the table's current per width (p, L = 0.4 um, tt, 3.3 V, 50 mV) times the switch's width.
   * - T8
     - The blanking hand figure C V(t) / (V(t) / R) is R C by algebra and one assertion checked that identity, so a wrong threshold reading passed.
     - The hand figure is C V(t) / I with the charging current I = C dV(c)/dt and the threshold V(t) both read from the run.
     - ``tests/test_channel.py::test_blanking_time_against_r_times_c`` at 1.2 V and 3.3 V, within 20 %.

The crossings report read the delay bench's measures with no test of a garbled log, and a value that is not a number stopped it with a Python error.
``doc/rect_comparator/crossings.py`` now refuses, with a message, a measure that is not a number, not finite, printed twice or missing (``tests/test_crossings_report.py::test_refuses_garbled_delay_log``).
