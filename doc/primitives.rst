Primitives of release 0.1
=========================

mekal draws five analog layout primitives for IHP SG13G2: a common-centroid differential pair, a cascoded current mirror, a switch sized for a window of peak drop, a common-centroid MIM capacitor array and a guard ring around one MOS row.
All transistors are thick-oxide sg13_hv_nmos and sg13_hv_pmos devices.
Each generator takes one parameter record and writes two views of one cell from it, the GDS layout and the SPICE subcircuit.
The tables and pictures of this document are generated, and the areas, results and pictures come from one sign-off run (section 1.4).

1 Conventions
-------------

1.1 Records and views
^^^^^^^^^^^^^^^^^^^^^

A record is one table of the sweep file ``designs/primitives/sweep.toml``, written as ``[[diff_pair]]``, ``[[current_mirror]]``, ``[[switch]]``, ``[[cap_array]]`` or ``[[guard_ring]]``.
Its name is the name of the cell and may be used only once in the file.
Lengths are given in um and must lie on the 5 nm grid, and counts must be whole numbers.
Each record also has the parameter kit, which accepts ihp-sg13g2 alone.
A record is checked when the sweep file is read.
One that breaks a rule raises an error that names the parameter and the rule, and ``mekal build`` then writes no view of any record.

``make build`` writes ``build/gds/NAME.gds`` and ``build/spice/NAME.spice`` for each record.
The subcircuit is rendered from the template of the generator in ``mekal/templates/`` with the same record, so the schematic that LVS compares is not derived from the layout.

1.2 Rows, dummies and ties
^^^^^^^^^^^^^^^^^^^^^^^^^^

Transistors are drawn as rows of fingers with shared diffusion.
Each diffusion strip holds one column of contacts under its Metal1, and Metal2 tracks over the row join the strips of one net through Via1.
The gates of one device are strapped by a GatPoly bar at one end of its fingers, which is contacted to Metal1 and covered by a Metal2 track.
ThickGateOx covers each row by TGO.a and TGO.c.
A PMOS row lies under pSD in NWell, which encloses its Activ by 0.62 um (NW.c1).

Each row, or each island of Activ in a row, ends in a dummy finger on each side.
The gate of a dummy is tied to the off level of the row, which is the bulk net.
Both of its diffusions stay on the net of the end strip that it shares, so its source and drain are shorted and no signal net meets the bulk.
The template writes each dummy with the same connections, and LVS compares it as a device like the others.
On a copy of commit 261d2f8 (2026-12-20) in which the Metal1 from each dummy gate to the tie was left out, ``signoff run --only lvs`` failed every pair, mirror and switch record, each with gates of the layout missing from B.

The bulk of each row is tied by contacted Activ around it.
A substrate tie is p+ Activ under pSD, and an N-well tie is n+ Activ in NWell.
The diff pair, the mirror and the switch draw a closed ring around their rows when ring is true, and a tie on three sides, open at the top, when ring is false.
The tie keeps its Activ clear of the rows' thick oxide by TGO.b, and the dummy gates are joined to its nearer side in Metal1.
A dummy between two islands of one row has its gate pad under the row and is joined straight down to the bottom side, which every ring and tie has.
A record is refused by ``mekal build`` when any point of its devices' Activ lies more than 20 um from a tie (LU.a, LU.b).

1.3 Ports and labels
^^^^^^^^^^^^^^^^^^^^

Each port carries a pin shape and a text label in the top cell, on the Metal1, Metal2 or Metal3 that carries the net.
The subcircuit lists its ports in the order of the template, which the port table of each primitive gives.
``signoff/primitives.toml`` states the same order for the records that a bench drives.
The port of a ring or tie is labelled on the Metal1 of its bottom side.

1.4 Sign-off
^^^^^^^^^^^^

``make signoff`` builds the views, runs the project's layout checks that ``signoff`` does not judge (``make rings`` and ``make check``), and then runs ``signoff run signoff/primitives.toml``.
That run holds each record to the kit's KLayout DRC and to LVS by Magic and Netgen against its subcircuit, and extracts its parasitics.
Five reference records, named in the ``[vars]`` of ``signoff/primitives.toml``, and the cap array caps_quad are driven by the benches in ``benches/`` on their extracted netlists.
The reference pair, mirror and switch are extracted with wiring resistance, and the cap arrays with capacitance only.
The benches run at three corners at a supply of 3.3 V, unless a row names other supplies.
The corners are tt (tt, 27 C), ss_cold (ss, -40 C, wcs resistors and capacitors) and ff_hot (ff, 125 C, bcs resistors and capacitors).
The run also builds the planted faults of the configuration, and its faults check passes only when each of them is caught.
Only a run whose last line is ``SIGNOFF PASS`` is signed off.

``make datasheet`` runs ``signoff run signoff/primitives.toml``, keeps its whole output in ``build/signoff/primitives.out`` and then runs ``doc/primitives/generate.py``.
The generator writes the tables and pictures of this document from that run, and refuses a run whose output, report or tables are missing or disagree with the sweep and the built views.
The run that gave the figures of this document is described in the table below.

.. include:: primitives/run.rst

The status of each check of that run is listed in the table below.

.. include:: primitives/checks.rst

Each area below is the CELL.area_um2 figure of that run, and the width and height are those of the bounding box of the cell in its GDS file.

2 Differential pair (diff_pair)
-------------------------------

2.1 Design
^^^^^^^^^^

The pair has two sides that share the source net TAIL.
Side A has its gates on INP and its drains on OUTP, and side B has its gates on INN and its drains on OUTN.
The fingers are placed so that the gate-area centroid of each side lies on the pair's axis, and so that both drains see the same diffusion and wiring.
One row (rows = 1) is drawn as two islands of Activ side by side, each with its own dummies.
The first island holds half the fingers of each side in the order ABBA, cut off after the count of fingers of one side.
The second island holds the same order with A and B exchanged, so the two islands give each side the same sum of finger places.
Each drain strip between two fingers of one side, each end strip and each dummy of one island therefore has its counterpart on the other drain.
In the cross-coupled quad (rows = 2) the upper row holds half the fingers of A followed by half the fingers of B, and the lower row holds them in the order B then A.
Both patterns need an even count of fingers per side.

A single ABBA row, as drawn up to commit fa588bd, ends in a drain strip of side A at both ends, with the dummies' diffusion on the same net.
Extracted at tt with the pair bench, pair_n_abba_ref then gave OUTP 23.0 fF and OUTN 15.1 fF (``signoff sim`` on commit 2ad26b5, 2026-12-20).
With one common-centroid row and drains at both ends, the end runs of fingers are odd and the inner runs even, so a side that owns one end owns an odd count of fingers.
An even count per side therefore gives both row ends to one side.
End strips on TAIL need runs of two fingers throughout, which no common centroid of 2, 6 or 10 fingers per side allows in one row.
Two islands avoid both limits at the cost of the dummies between them and one Activ space (Act.b), which widen pair_n_abba_ref by 3.35 um.
``make check`` reads the written GDS of each record and holds the centroid of each side on the axis within one grid step (5 nm).

A strip between fingers of two sides is on TAIL, and a strip between fingers of one side is on that side's drain.
Three Metal2 tracks run over each row, which are OUTN, TAIL and OUTP from the bottom.
In one row the INP bar lies above the fingers and the INN bar below them.
Each track and each bar's Metal2 runs over both islands from one end of the cell to the other.
Where the halves are palindromes (2, 6 or 10 fingers per side) OUTP owns the outer ends of both islands and OUTN their inner ends, so only wiring of the full length on every net keeps the two drains alike.
In the quad the INN bar lies between the rows and serves both, and each row has an INP bar on its outer side.
The rows share one area of thick oxide, and for a PMOS pair one NWell, inside a ring or tie on B.
An NMOS pair is tied by a substrate ring and a PMOS pair by an N-well ring.

In one row the signal nets leave the ring on Metal2.
INP, OUTP and TAIL are labelled on a stub of 0.5 um at the west end of their tracks, and INN and OUTN at the east end.
In the quad, Metal3 trunks join the two rows.
The trunks of INP and OUTP lie west of the ring, the trunk of OUTN east of it and the trunk of TAIL on the axis, and each trunk carries its label.
INN leaves the shared bar to the east on Metal2.

2.2 Parameters
^^^^^^^^^^^^^^

The parameters of a diff_pair record are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 36 8 42

   * - name
     - meaning
     - unit
     - limits and the rule that sets them
   * - type
     - device type, n for sg13_hv_nmos or p for sg13_hv_pmos
     - none
     - n or p
   * - w
     - width of one finger
     - um
     - at least 1.11 um, which holds the three Metal2 tracks over the fingers (Mn.a, Mn.b, V1.c1)
   * - l
     - gate length
     - um
     - at least 0.45 um for n (Gat.a3) and 0.40 um for p (Gat.a4)
   * - fingers
     - fingers of each side
     - none
     - even and at least 2, so that each side has its centroid on the axis
   * - rows
     - 1 for one row of two islands, 2 for the cross-coupled quad
     - none
     - 1 or 2 (default 1)
   * - dummies
     - dummy fingers at each end of each island
     - none
     - at least 1 (default 1)
   * - ring
     - closed ring (true) or tie on three sides (false)
     - none
     - true or false (default true)
   * - ring_width
     - width of the ring or tie
     - um
     - at least 0.30 um, one contact with its Activ enclosure (Cnt.a, Cnt.c), default 0.30 um

The count and width of the fingers are also bounded by LU.a and LU.b (section 1.2).

2.3 Ports
^^^^^^^^^

The ports are listed in the table below in the order of the subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - port
     - function
     - label
   * - INP
     - gates of side A
     - Metal2, or Metal3 in the quad
   * - INN
     - gates of side B
     - Metal2
   * - OUTP
     - drains of side A
     - Metal2, or Metal3 in the quad
   * - OUTN
     - drains of side B
     - Metal2, or Metal3 in the quad
   * - TAIL
     - common source
     - Metal2, or Metal3 in the quad
   * - B
     - bulk, dummy gates, ring or tie
     - Metal1

2.4 Sweep
^^^^^^^^^

The sweep holds both types in both patterns at the fewest fingers and the least L, the reference record pair_n_abba_ref and the longest device (pair_n_abba_long, with two dummies at each end).
Its records are listed in the table below.

.. include:: primitives/diff_pair_sweep.rst

2.5 Area
^^^^^^^^

The area of each record is listed in the table below.

.. include:: primitives/diff_pair_area.rst

2.6 Results
^^^^^^^^^^^

The reference record pair_n_abba_ref is held to the binding row pair_offset.
Its bench (``benches/pair/pair.sp``) holds both drains at the supply, sinks 20 uA from TAIL and sweeps the input difference about a common mode of half the supply.
The offset is the input difference at which both drain currents are equal.
At the same bias each drain is then driven alone by 1 V of AC at 1 MHz while the other nodes are held, and the capacitance that it sees is the imaginary part of its current over 2 pi f.
The binding row pair_drain_balance holds the difference of the two capacitances over their mean within 5 %.
Its sense was checked once on the schematic, where 2 fF added to OUTP reads +9.613 % and 2 fF on OUTN reads -9.613 %, as 2 fF over the mean gives (``tests/test_pair_estimate.py``).
The stretch row pair_sigma gives the sigma of the same offset over 40 mismatch samples at tt.
The rows are listed in the table below with the worst value at each corner.

.. include:: primitives/diff_pair_spec.rst

2.7 Layout
^^^^^^^^^^

The reference record is shown in the figure below.

.. include:: primitives/diff_pair_figure.rst

3 Cascoded current mirror (current_mirror)
------------------------------------------

3.1 Design
^^^^^^^^^^

The mirror copies the current that enters IN to OUT with a ratio of 1:ratio, and a cascode above each device raises its output resistance.
It is drawn as three rows with shared diffusion.
From the bottom they are the mirror row, the input cascode row and the output cascode row.
The mirror row holds the input device (fingers) and the output device (fingers times ratio).
Their gates are on IN, their sources on VS, and their drains on the inner nets X1 and X2.
With the pattern centroid the row is a palindrome with the input fingers toward the middle, and both devices share one centroid.
This pattern needs an even count of input fingers.
With the pattern interdigitated the fingers are spread in pairs along the row, with an odd input finger at the left end and an odd output finger at the right end.
``make check`` reads the written GDS of each record and tells the two devices apart by the drain of each finger of the mirror row, because the input cascode joins X1 to IN and the output cascode joins X2 to OUT.
With the pattern centroid the gate-area centroid of each device must lie on the axis of the mirror row within one grid step (5 nm).
With the pattern interdigitated the order is not symmetric, so each centroid must lie within one grid step of its place in the order, which is the mean position of its fingers from the middle of the row times the gate pitch.

The input cascode joins X1 to IN and has cas_fingers fingers, or as many as the input device when cas_fingers is 0.
The output cascode joins X2 to OUT and has ratio times as many fingers.
Both cascode gates are on VCAS, which is biased from outside the cell.
The gates of the mirror row are joined to IN at the drain of the input cascode, which makes the input branch diode-connected through its cascode.

The rows are centred on one axis, and each ends in one dummy on each side.
The router joins the rows with Metal3 trunks.
It joins X1 and X2 of the mirror row to the sources of their cascodes, the gate bar of the mirror row to the drain of the input cascode on IN, and the two cascode gate bars on VCAS.
A ring or tie on B encloses all three rows.

3.2 Parameters
^^^^^^^^^^^^^^

The parameters of a current_mirror record are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 36 8 42

   * - name
     - meaning
     - unit
     - limits and the rule that sets them
   * - type
     - device type, n for sg13_hv_nmos or p for sg13_hv_pmos
     - none
     - n or p
   * - w
     - width of one finger of the mirror row
     - um
     - at least 1.11 um, which holds three Metal2 tracks over the fingers (Mn.a, Mn.b, V1.c1)
   * - l
     - gate length of the mirror row
     - um
     - at least 0.45 um for n (Gat.a3) and 0.40 um for p (Gat.a4)
   * - fingers
     - fingers of the input device
     - none
     - at least 1, and even with the pattern centroid
   * - ratio
     - output fingers for each input finger (1:ratio)
     - none
     - at least 1
   * - cas_w
     - width of one finger of the cascode rows
     - um
     - at least 0.70 um, which holds two Metal2 tracks over the fingers (Mn.a, Mn.b, V1.c1)
   * - cas_l
     - gate length of the cascodes
     - um
     - at least 0.45 um for n (Gat.a3) and 0.40 um for p (Gat.a4)
   * - cas_fingers
     - fingers of the input cascode, 0 for as many as fingers
     - none
     - at least 0 (default 0)
   * - pattern
     - finger order of the mirror row
     - none
     - centroid or interdigitated (default centroid)
   * - ring
     - closed ring (true) or tie on three sides (false)
     - none
     - true or false (default true)
   * - ring_width
     - width of the ring or tie
     - um
     - at least 0.30 um, one contact with its Activ enclosure (Cnt.a, Cnt.c), default 0.30 um

The count and width of the fingers are also bounded by LU.a and LU.b (section 1.2).

3.3 Ports
^^^^^^^^^

The ports are listed in the table below in the order of the subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - port
     - function
     - label
   * - IN
     - input current, drain of the input cascode and gates of the mirror row
     - Metal3
   * - OUT
     - output current, drain of the output cascode
     - Metal2
   * - VCAS
     - gates of both cascodes
     - Metal3
   * - VS
     - sources of the mirror row
     - Metal2
   * - B
     - bulk, dummy gates, ring or tie
     - Metal1

3.4 Sweep
^^^^^^^^^

The sweep holds both types at the least finger widths and L, ratios from 1 to 8, the reference record mirror_ref and the longest device (mirror_n_long).
It also holds odd finger counts in mirror_n_odd, which has 1 input and 3 output fingers, cascodes of 3 and 9 fingers and the interdigitated pattern.
Its records are listed in the table below.

.. include:: primitives/current_mirror_sweep.rst

3.5 Area
^^^^^^^^

The area of each record is listed in the table below.

.. include:: primitives/current_mirror_area.rst

3.6 Results
^^^^^^^^^^^

The reference record mirror_ref (1:4) is held to the binding rows mirror_ratio and mirror_ratio_low.
Its bench (``benches/mirror/mirror.sp``) feeds a current into IN and holds OUT at half the supply.
The row mirror_ratio holds it at 1 uA and 3.3 V, and mirror_ratio_low at 50 nA, the branch current of the rectifier, at 1.2 V and 3.3 V.
VCAS comes from two diode-connected devices in series, fed by the input current and six times as wide as the input cascode and the input device.
In weak inversion they hold X1 below IN by (n + 1) UT ln 6, about 112 mV at tt with a slope factor n of 1.4, so the bias follows the input at every current and corner.
The figure is the output current against 4 times the input current, in percent.
The stretch row mirror_rout gives the output resistance from two more operating points, 0.1 V above and below half the supply.
The rows are listed in the table below with the worst value at each corner.

.. include:: primitives/current_mirror_spec.rst

At 50 nA and 3.3 V the former bias branch gave ratio errors of 0.68 % at tt and 0.84 % at ff_hot.
It placed a copy of the input cascode on a triode device, which in weak inversion holds X1 only UT ln 25 above ground.
The sweep of ``make mirror-vcas`` (``benches/mirror/vcas_sweep.py``), run on the schematic netlist on commit 8c04bdb of 2026-12-20, showed the cause.
That bias left X1 at 86.5 mV (3.4 UT) at tt and 102.4 mV (3.0 UT) at ff_hot, below the saturation of the mirror devices.
The finite gain of the output cascode turned the 1.13 V between OUT and IN into 5.2 mV between X2 and X1 at tt, and each millivolt moved the ratio by 0.13 % at that drain voltage.
With VCAS forced from a source so that X1 reached 6.9 UT at tt and 6.6 UT at ff_hot, X2 still sat 5.6 mV and 8.0 mV above X1, but the error fell to 0.088 % and 0.086 %.
The error therefore grew from the low drain voltage of the mirror devices and not from a weak cascode, and leakage at 125 C can add no more than 0.086 %.
The triode device was replaced by the stacked diodes on commit 0eb6537, whose spec run (``signoff run --only spec``) of 2026-12-20 gave mirror_ratio_low errors from -0.014 % to 0.113 % (ff_hot, 3.3 V).
Because X2 follows IN, it sits at 0.54 V at ss_cold and 50 nA, and an output at 1.2 V keeps its high resistance only above about 0.6 V.
At 1 uA and 1.2 V, which no row holds, ``signoff sim`` on the same commit gave -0.45 % at ss_cold, where the output cascode leaves saturation.

3.7 Layout
^^^^^^^^^^

The reference record is shown in the figure below.

.. include:: primitives/current_mirror_figure.rst

4 Switch (switch)
-----------------

4.1 Design
^^^^^^^^^^

The switch is one row of fingers between A and B, with its gates on G and its bulk on BULK.
Its width is not a parameter.
The generator computes it from the path current and the window of peak drop from drop_min_mv to drop_max_mv.
It reads the drain current per um of width of a fully-on device from ``mekal/data/ron_w.toml``, which holds each process (tt, ss, ff, sf, fs) at -40 C, 27 C and 125 C and at supplies of 1.2 V and 3.3 V.
The least width keeps the drop under drop_max_mv at the weakest point of that table, and the most width keeps it above drop_min_mv at the strongest point.
The drawn width is the geometric mean of the two, which gives the drop the same ratio of margin to both ends of the window.
A record whose window no width meets is refused with the width that each bound needs.

The fingers are kept near the finger width of the table, 5 um.
There are enough of them that no strip's Metal1 carries more than 0.36 mA, and each strip holds enough contacts for its current at 0.3 mA a contact.
These limits are taken from the SG13G2 Open Source Process Specification.
The two Metal2 tracks, A below B, are as wide as the peak path current needs, rounded up to a whole count of 10 nm so that both edges lie on the grid.
Each finger must be wide enough to hold both tracks and to keep a wide track the wide-metal space (Mn.e) from the gate bar's track.
The strips alternate between A and B, a dummy ends the row on each side, and the row sits in a ring or tie on BULK.

4.2 Parameters
^^^^^^^^^^^^^^

The parameters of a switch record are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 36 8 42

   * - name
     - meaning
     - unit
     - limits and the rule that sets them
   * - type
     - device type, n for sg13_hv_nmos or p for sg13_hv_pmos
     - none
     - n or p
   * - current_ma
     - path current, one value for each supply or a table of supply (in V, written as text) to current
     - mA
     - above 0, and a table must give the current at 1.2 V and 3.3 V, the supplies of ``mekal/data/ron_w.toml``
   * - drop_min_mv
     - lower end of the window of peak drop
     - mV
     - from 10 mV to 400 mV, the range of drop in the table, and under drop_max_mv
   * - drop_max_mv
     - upper end of the window of peak drop
     - mV
     - from 10 mV to 400 mV, the range of drop in the table
   * - l
     - gate length
     - um
     - a length of the table, 0.45, 0.5, 0.6, 0.8 or 1.0 um for n and 0.4, 0.5, 0.6, 0.8 or 1.0 um for p, none under Gat.a3 or Gat.a4
   * - ring
     - closed ring (true) or tie on three sides (false)
     - none
     - true or false (default true)
   * - ring_width
     - width of the ring or tie
     - um
     - at least 0.30 um, one contact with its Activ enclosure (Cnt.a, Cnt.c), default 0.30 um

The window must also hold a drawn row that meets the limits of section 4.1.

4.3 Ports
^^^^^^^^^

The ports are listed in the table below in the order of the subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - port
     - function
     - label
   * - A
     - one end of the path, on the lower Metal2 track
     - Metal2
   * - B
     - other end of the path, on the upper Metal2 track
     - Metal2
   * - G
     - gates
     - Metal2, over the gate bar
   * - BULK
     - bulk, dummy gates, ring or tie
     - Metal1

4.4 Sweep
^^^^^^^^^

The sweep holds both types at the peak current of one piezo element at each supply, one current for both supplies (switch_p_flat), the longest characterised L (switch_n_long) and the widest switch (switch_p_wide).
Its records are listed in the table below.

.. include:: primitives/switch_sweep.rst

The width bounds of each record, the points of the table that set them, and the row that the generator draws are listed in the table below.

.. include:: primitives/switch_sizing.rst

4.5 Area
^^^^^^^^

The area of each record is listed in the table below.

.. include:: primitives/switch_area.rst

4.6 Results
^^^^^^^^^^^

The reference record switch_ref is held to the binding row switch_drop at supplies of 1.2 V and 3.3 V.
Its bench (``benches/switch/switch.sp``) holds B and BULK at the supply and G at 0 V, as in the rectifier, and forces the path current into A.
That current is the peak current of one piezo element, 27.64 uA for each volt of the supply.
The figure is the voltage from A to B in mV.
The binding row switch_drop_bounds holds the same window at -40 C and 125 C for each process of the corners, because the generator takes the width's bounds from ff at -40 C and ss at 125 C, which no corner pairs.
Both rows are listed in the table below with the worst value at each corner, and the supply and temperature at which it occurs.

.. include:: primitives/switch_spec.rst

Every value of both rows, at each corner, temperature and supply, is listed in the table below.

.. include:: primitives/switch_points.rst

4.7 Layout
^^^^^^^^^^

The reference record is shown in the figure below.

.. include:: primitives/switch_figure.rst

5 MIM capacitor array (cap_array)
---------------------------------

5.1 Design
^^^^^^^^^^

The array holds groups of cap_cmim units of one size, each a MIM box of w by l between a Metal5 bottom plate and a TopMetal1 top plate.
The active units fill the squarest grid of exactly their total count, with no more columns than rows.
Units are given to the groups in pairs that mirror each other through the centre of the array, nearest the centre first.
The centroid of each group therefore lies on the centre of the array.
Equal groups come out as a checkerboard.
A group of odd count takes the centre unit, which only a grid of odd rows and odd columns has.
One ring of dummy units, with both plates on BOT, surrounds the active grid.
``make check`` reads the written GDS of each record and holds the unit centroid of each group on the centre within one grid step (5 nm).

The bottom plates are one Metal5 sheet on BOT.
Each unit's top plate runs on TopMetal1 into the gap on its right and down a TopVia1 to a Metal5 island in a hole of the sheet.
The island spans every track and shield of its row, and a Via4 joins it to the unit's own Metal4 track under the sheet.
Each active row thus carries one track for each column, and each track lies between two Metal4 shields on BOT.
The tracks and shields of a row are spread evenly over the height of the unit, at least Mn.a plus Mn.b (0.41 um) apart from centre to centre, because the capacitance of a track to its shields falls as they move apart.
The spread is limited so that an island runs no more than 10 um along the sheet, where its hole needs only the space of Mn.e.
An island of a grid with more than 12 columns runs further and keeps the space of Mn.f.
Every track runs from the far side of the last hole of its row, out past the left edge of the sheet, to its group's Metal3 spine.
The port TOPn is labelled at the foot of the spine.
The spines stand at least 8 um clear of every shape on BOT.
A mesh of TopMetal1 lines on BOT runs between every two units, at TM1.b from the plates on both sides, and is joined to the sheet through a TopVia1 where two lines cross.
The shields are tied to the sheet in the right dummy column.
BOT reaches Metal3 through a via stack in the bottom dummy row, where it is labelled.
The pitch of the units follows from MIM.b, MIM.c, MIM.e, TM1.a and TM1.b, and from the tracks of a row.

Every active unit sees the same wiring to BOT.
It has one track of the full length of the row between two shields, one island across the tracks of its row, and the mesh at the same space on all four sides of its plate.
The wiring of a group grows with its unit count, so it does not change the ratio of two groups.
A track shared by the units of one group in a row would give a small group as much wiring as a large one.
Without the mesh, the plate of a unit at the edge of the grid would face a dummy on BOT, while the plate of a unit inside the grid faces the plates of other groups.
The extraction looks 8 um to the side of a shape, so a spine nearer the sheet would add wiring to BOT that does not depend on the unit count.
Each unit's wiring adds to its capacitance from TOPn to BOT, and the extracted tables of section 5.6 give its size.

5.2 Parameters
^^^^^^^^^^^^^^

The parameters of a cap_array record are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 36 8 42

   * - name
     - meaning
     - unit
     - limits and the rule that sets them
   * - w
     - width of the MIM of one unit
     - um
     - at least 1.14 um (MIM.a), and w times l from 1.30 um2 (MIM.f) to 5625 um2 (MIM.g)
   * - l
     - length of the MIM of one unit
     - um
     - at least 1.14 um (MIM.a)
   * - groups
     - units of each group, one port TOPn for each
     - none
     - at least 1 unit a group, with at most one group of odd count, and that only on a grid of odd rows and odd columns

The MIM of all units, dummies included, must not exceed 174800 um2 (MIM.gR).

5.3 Ports
^^^^^^^^^

The ports are listed in the table below in the order of the subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - port
     - function
     - label
   * - TOP1 to TOPn
     - top plates of the units of group 1 to n
     - Metal3
   * - BOT
     - bottom plates, and both plates of the dummy units
     - Metal3

5.4 Sweep
^^^^^^^^^

The sweep holds the least unit that MIM.a and MIM.f allow (caps_least), the largest that MIM.g allows (caps_largest), groups of unequal count with an odd group on the centre unit (caps_1_8), four groups (caps_quad and caps_64) and the reference record caps_ref.
It also holds one group of long units on a grid of more rows than columns (caps_long), whose row of cuts leaves an odd count of grid steps over, to be shared on both ends.
Its records are listed in the table below.

.. include:: primitives/cap_array_sweep.rst

5.5 Area
^^^^^^^^

The area of each record is listed in the table below.

.. include:: primitives/cap_array_area.rst

5.6 Results
^^^^^^^^^^^

The reference record caps_ref, two groups of 8 units, is held to the binding row cap_ratio.
Its bench (``benches/caps/caps.sp``) drives BOT with a small-signal source at 1 MHz while both top plates are held at ground through zero-volt sources, which read the current of each group.
The figures c1_ff and c2_ff are the capacitances from TOP1 and from TOP2 to BOT.
The figure of the row, ratio_error_pct, is c1_ff divided by c2_ff, less 1, in percent.
The capacitance from a top plate to the substrate or to the other top plate carries no current in this set-up and does not enter the ratio.

The 1:8 record caps_1_8 is held to the binding row cap_ratio_unequal.
Its bench (``benches/caps/caps_unequal.sp``) reads both groups in the same way, and its ratio_error_pct is c2_ff divided by c1_ff and by 8, less 1, in percent.
The record caps_quad, four groups of 4 units, is held to the project's row caps_quad_ratio.
Its bench (``benches/caps/caps_quad.sp``) reads the four groups in the same way and gives as worst_error_pct the difference of the group furthest from the mean of the four, in percent of that mean and with its sign.
The sense of both figures is checked on the schematic by ``tests/test_cap_array.py``, where one unit of a group made longer must read a positive error of the size that the area and perimeter figures give.

The rows are listed in the table below with their values at each corner.

.. include:: primitives/cap_array_spec.rst

The capacitances that the bench of caps_ref read at each corner are listed in the table below.

.. include:: primitives/cap_array_bench.rst

The extracted netlist of caps_ref holds each unit as a cap_cmim device and the wiring as capacitors.
The wiring capacitances, with the count of units between the same two nets, are listed in the table below.
The substrate is the node that extraction leaves untied.

.. include:: primitives/cap_array_extracted.rst

The extracted netlist of caps_1_8 is listed in the same way in the table below, with its one unit of TOP1 and eight of TOP2.

.. include:: primitives/cap_array_unequal_extracted.rst

5.7 Layout
^^^^^^^^^^

The reference record is shown in the figure below.

.. include:: primitives/cap_array_figure.rst

6 Guard ring (guard_ring)
-------------------------

6.1 Design
^^^^^^^^^^

A guard ring is a closed ring of contacted Activ, width wide, around an opening of inner_w by inner_h.
A substrate ring is p+ Activ under pSD on VSS, and an N-well ring is n+ Activ in NWell on VDD.
Contacts are spread along each side of the ring.
Each record guards one MOS row centred in its opening, because ``signoff`` refuses LVS on a cell whose schematic holds no device.
The row ends in one dummy on each side and carries two Metal2 tracks (S below D) and its gate bar on G.

Where the ring is of the kind that ties the row's bulk (a substrate ring around an NMOS row, or an N-well ring around a PMOS row), the ring is the bulk tie of the row and the dummy gates are joined to it.
Otherwise the row sits in a separate tie ring on B, and the opening must leave at least NW.e plus NW.f (0.48 um) between that tie ring and the guard ring.
An N-well ring around an NMOS row draws its NWell as a frame around the ring, not over the opening.
The rings of the diff pairs, mirrors and switches are drawn by the same code and are signed off with their hosts.
``make rings`` holds the outer ring of each guard_ring record to closure, one net, its implant or well and one label (``mekal ring-check``).
``make check`` holds that a closed ring encloses each device of the cell.

6.2 Parameters
^^^^^^^^^^^^^^

The parameters of a guard_ring record are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 36 8 42

   * - name
     - meaning
     - unit
     - limits and the rule that sets them
   * - kind
     - substrate (ring on VSS) or nwell (ring on VDD)
     - none
     - substrate or nwell
   * - inner_w
     - width of the opening
     - um
     - at least 0.37 um for a substrate ring (pSD.b, pSD.c1) and 0.21 um for an N-well ring (Act.b)
   * - inner_h
     - height of the opening
     - um
     - as inner_w
   * - width
     - width of the ring
     - um
     - at least 0.30 um, one contact with its Activ enclosure (Cnt.a, Cnt.c), default 0.30 um
   * - device
     - type of the guarded row, n for sg13_hv_nmos, p for sg13_hv_pmos or "" for none
     - none
     - n, p or "" (with w, l and fingers at 0), and a cell without a device fails LVS
   * - w
     - width of one finger of the guarded row
     - um
     - at least 0.70 um, which holds two Metal2 tracks over the fingers (Mn.a, Mn.b, V1.c1)
   * - l
     - gate length of the guarded row
     - um
     - at least 0.45 um for n (Gat.a3) and 0.40 um for p (Gat.a4)
   * - fingers
     - fingers of the guarded row
     - none
     - at least 1

The hole that the pSD of a substrate ring encloses must be at least 0.25 um2 (pSD.l), and the opening of an N-well ring at least 0.15 um2 (Act.e).
The opening must also hold the row with its clearance (TGO.b), and with its tie ring and the gap of NW.e plus NW.f where it has one.

6.3 Ports
^^^^^^^^^

The ports are listed in the table below in the order of the subcircuit.
A ring without a device has the net of the ring as its only port.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - port
     - function
     - label
   * - D
     - drain of the guarded row
     - Metal2
   * - G
     - gates of the guarded row
     - Metal2, over the gate bar
   * - S
     - source of the guarded row
     - Metal2
   * - B
     - separate tie ring of the row, only where the guard ring is of the other kind
     - Metal1
   * - VSS or VDD
     - the guard ring, VSS for a substrate ring and VDD for an N-well ring
     - Metal1

6.4 Sweep
^^^^^^^^^

The sweep holds a small and a large ring of each kind, where each small ring has the least opening that holds the least row.
It also holds one ring of each kind around a row of the other type, which sits in a separate tie ring.
Its records are listed in the table below.

.. include:: primitives/guard_ring_sweep.rst

6.5 Area
^^^^^^^^

The area of each record is listed in the table below.

.. include:: primitives/guard_ring_area.rst

6.6 Results
^^^^^^^^^^^

No bench measures a guard ring.
Each record is held to DRC and LVS by the run of section 1.4, and to the ring checks of section 6.1.

6.7 Layout
^^^^^^^^^^

The record ring_sub_pmos, a substrate ring around a PMOS row in a separate N-well ring, is shown in the figure below.

.. include:: primitives/guard_ring_figure.rst
