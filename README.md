# mekal

mekal is a Python library of analog layout primitives for IHP SG13G2, written on
klayout.db, and the circuits built from it. Every generator takes one parameter
record and writes two views from it: the GDS layout, drawn device by device from
the kit's layout rules, and the SPICE subcircuit, rendered from a Jinja2
template. Its first user is the active rectifier of a four-element piezoelectric
harvester.

## Required tools

The following must be installed on the machine.

| tool | use |
|------|-----|
| `signoff` | the project's sign-off command (DRC, LVS, extraction and the specification's benches) |
| ngspice 45, Magic, Netgen, KLayout | called by `signoff` and by the tests |
| the ihp-sg13g2 kit under `$PDK_ROOT` | layers, rules and models |
| Python 3.11 or later, GNU make | the library and its entry points |

Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. A last
line of `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`, which holds all that is not met or not built yet.

## Set-up on a fresh machine

Build every layout and netlist, then sign off:

    make signoff

Run the tests:

    make test

Both create a virtual environment in `.venv` and install the package with its
test dependencies. CI runs both through `.ci/run`, which also prints
`signoff/pending`.

## CI time

`.ci/run` must end within 60 minutes on a machine of two cores. The table
below gives, for every configuration and bench, the runs in CI and the
seconds of one run of ngspice on one core. One-run seconds were measured on
this project's 8-core machine (Intel Xeon, the session of 2026-12-21) by
running the run folders of a `signoff` run again, each held to one core with
`taskset` while up to five other runs or test jobs used other cores, so they
are up to about 1.5 times the seconds on an idle machine. The rectifier's folders came from `signoff sim`
at commit 72150bc with the decks of commit 3d33397, the primitives' from the
two-core CI run of commit 72150bc.

| configuration | bench | runs in CI | one run on one core (s) |
|---------------|-------|------------|-------------------------|
| rectifier | offset | 246 (40 samples and the nominal at 6 points) | 1.2 to 4.0 a sample, 2.65 on average at sample 1 (the former deck of whole sweeps: 4.0 to 6.3, 4.91 on average) |
| rectifier | delay | 6 | 9.3 to 10.0 |
| rectifier | ac | 3 | 1.6 to 5.0 |
| rectifier | noise | 6 | 20.9 to 27.1 |
| rectifier | supply | 6 | 1.1 to 1.4 |
| rectifier | startup | 12 | 10.2 to 11.0 |
| rectifier | quiescent | 6 | 9.5 to 16.6 |
| rectifier | sequence | 6 | 64 to 125, 547 in all (the former deck of three channels at 50 ns: 165 to 268, 1242 in all) |
| rectifier | holdoff | 6 | 5.3 to 14.4 |
| primitives | pair | 43 | 3.0 to 3.4 |
| primitives | mirror | 9 | 0.5 to 0.8 |
| primitives | switch | 18 | 0.2 |
| primitives | caps, caps_unequal, caps_quad | 3 each | 0.2 to 0.3 |

The sequence bench's points run from 7,067 (ff_hot, 1.2 V) to 9,475 (ss_cold,
3.3 V), against 16,180 to 18,146 before. The bridge's runs of the next release
are budgeted from `make point-cost`, which runs two channels with the
cross-coupled low-side pair, IP and CP for one period of 10 ms at tt, 1.2 V:
10,979 points in 50.3 s, 4.58 ms a point, on one core of the same machine
while six other runs used six other cores (commit 72150bc).

The two-core time is that of `.ci/run` on a clean clone beside the shared
folder, with an empty HOME and CI=true, held to two cores with
`taskset -c 0,1`.

| part | two-core time (s) |
|------|-------------------|
| pytest (1396 passed, 4 listed misses) | 175 |
| `signoff run signoff/rectifier.toml`, its spec check | 796 |
| `make build`, `make rings`, `make check` and `signoff run signoff/primitives.toml` (drc 28, lvs 32, pex 32, spec 103 and faults 20 s as `signoff` prints them, partly at once) | 156, the remainder |
| whole `.ci/run`, as its `ci:` line prints it | 1127 |

These are the figures of the run on a clean clone of commit 606797d on
2026-12-21, from 10:36 to 10:55 UTC, on the same machine with its other six
cores idle but for one run of `make point-cost` in the first minute. The same measure at commit 68df653 printed `ci: 2825 s`, with
pytest at 407 s in one process and the rectifier's spec check at 2258 s.

## Layout of the repository

| path | contents |
|------|----------|
| `mekal/tech.py` | layers and rule values of SG13G2, by rule name |
| `mekal/devices/` | hv MOS rows, via stacks from Activ to TopMetal1, and MIM units |
| `mekal/place.py` | common-centroid and interdigitated finger orders |
| `mekal/route.py` | Manhattan router, Metal2 across and Metal3 up and down |
| `mekal/primitives/` | diff pair, guard rings, cascoded current mirror, switch and MIM cap array |
| `mekal/circuits/` | the rectifier's cells, drawn from the primitives (the comparator, the latch and one channel, schematic only so far) |
| `mekal/templates/` | one SPICE template per generator |
| `mekal/data/` | on-current per width of the hv switches, written by `benches/switch/characterise.py` |
| `mekal/verify/` | own layout checks (`mekal ring-check`, `mekal check`) |
| `mekal/measure/` | ngspice bench runs and own measurements |
| `designs/primitives/sweep.toml` | the records of the release 0.1 primitives |
| `designs/rectifier/` | the records of the rectifier's comparator, latch and channel, and the crossings configuration run outside CI |
| `benches/` | ngspice decks held to the specification |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `doc/` | the datasheets of the primitives (`doc/primitives.rst`), the comparator (`doc/rect_comparator.rst`) and the channel (`doc/rect_channel.rst`), and the design review |

`mekal build SWEEP` writes `build/gds/NAME.gds` and `build/spice/NAME.spice`
for every record of a sweep file, and writes nothing when any record breaks a
rule. `mekal ring-check GDS CELL` checks that the outer guard ring of a cell is
one closed net of contacted Activ under its implant or well, carrying one label.
Whatever lies inside the ring's opening is the guarded device, which LVS judges.
`mekal check GDS CELL --pair --caps --mirror [PATTERN] --ring` reads the
written GDS and checks what the flags name. With `--pair`, each side's
gate-area centroid must lie on the pair's axis within one grid step (5 nm).
With `--caps`, each group's unit centroid must lie on the array's centre within
one grid step. With `--mirror`, the input's and the output's gate centroids
must lie where the finger order PATTERN (`centroid` by default, or
`interdigitated`) puts them, within one grid step. With `--ring`, a closed
guard ring must enclose every device. `mekal list --checks SWEEP` gives
each record's flags, and `make check` runs them all. `make signoff` runs both
own checks before `signoff`.

`doc/primitives.rst` is the datasheet of the primitives. `make datasheet` runs
`signoff run signoff/primitives.toml`, keeps its output, and writes the tables
and pictures of `doc/primitives/` from that run with
`doc/primitives/generate.py`.

`doc/rect_comparator.rst` is the datasheet of the rectifier's comparator.
`make comparator-datasheet` runs `signoff run signoff/rectifier.toml`, keeps
its output, and writes the tables of `doc/rect_comparator/` with
`doc/rect_comparator/generate.py`.

`doc/rect_channel.rst` is the datasheet of one rectifier channel.
`make channel-datasheet` runs `signoff run signoff/rectifier.toml`, keeps its
output, and writes the tables and the picture of `doc/rect_channel/` with
`doc/rect_channel/generate.py`.

`doc/rect_comparator/crossings.rst` gives the comparator's delay, systematic
offset and supply current at the corner crossings that CI does not run.
`make crossings` runs `signoff run designs/rectifier/crossings.toml` (4 min 8 s
on eight cores at commit 6f79015), keeps its output in
`build/signoff/crossings.out`, and writes the report again with
`doc/rect_comparator/crossings.py`. CI does not run it.

The switch generator sizes each switch from `mekal/data/ron_w.toml`, the
drain current per um of width of a fully-on hv device at every process, at
-40, 27 and 125 C and at 1.2 V and 3.3 V. `make switch-table` writes it again
with ngspice, one run after another on one core (28.9 s for its 300 runs at commit
261d2f8, which wrote the table unchanged); CI reads the committed table and a test compares it
with a fresh run at one point.
`make mirror-vcas` runs the reference mirror at 50 nA with VCAS forced over a
range and prints the ratio error against the mirror devices' drain voltage,
the run that found what set the error at 3.3 V; CI does not run it.
Each guard_ring record of the sweep encloses one MOS row, and the ring ties the
row's bulk or, where the ring is of the other kind, surrounds the row's own tie
ring.
