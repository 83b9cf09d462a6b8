# ============================================================================
# test_check.py : centroid and enclosure checks on drawn and synthetic cells
# ============================================================================

import contextlib
import io

import klayout.db as db
import pytest

from conftest import RECORDS, SWEEP, kind_of
from mekal import cli, tech
from mekal.primitives import GENERATORS

STEP = tech.GRID

# ----------------------------------------------------------------------------
# Synthetic cells, in um
# ----------------------------------------------------------------------------


class Sketch:
    """A one-cell layout drawn box by box, written to a GDS file."""

    def __init__(self, name="cell"):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2, dx=0.0, dy=0.0):
        index = self.layout.layer(*tech.LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(x1 + dx, y1 + dy, x2 + dx, y2 + dy))

    def label(self, text, layer, x, y):
        index = self.layout.layer(*tech.LAYERS[f"{layer}.text"])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, folder):
        path = folder / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return str(path)


def draw_pair(sketch, shift=None, labels=("INP", "INN")):
    """An ABBA row of gate islands between two dummies; shift moves a side's gates."""
    shift = shift or {}
    for x in (0.0, 7.5):
        sketch.box("Activ", x - 0.3, -0.5, x + 0.8, 1.5)
        sketch.box("GatPoly", x, -0.7, x + 0.5, 1.7)
    sides = {"INP": ((1.5, 6.0), (-0.2, 1.6), (1.3, 1.46), (1.25, 1.55)),
             "INN": ((3.0, 4.5), (-0.6, 1.2), (-0.46, -0.3), (-0.55, -0.25))}
    for side, (xs, poly, cont, strap) in sides.items():
        dx, dy = shift.get(side, (0.0, 0.0))
        for x in xs:
            sketch.box("Activ", x - 0.3, 0.0, x + 0.8, 1.0, dx, dy)
            sketch.box("GatPoly", x, poly[0], x + 0.5, poly[1], dx, dy)
            sketch.box("Cont", x + 0.17, cont[0], x + 0.33, cont[1])
        sketch.box("Metal1", xs[0], strap[0], xs[1] + 0.5, strap[1])
        if side in labels:
            sketch.label(side, "Metal1", (xs[0] + xs[1]) / 2, sum(strap) / 2)


RING_SIDES = {
    "bottom": (-2.0, -2.0, 10.0, -1.5),
    "left":   (-2.0, -1.5, -1.5, 2.5),
    "right":  (9.5, -1.5, 10.0, 2.5),
    "top":    (-2.0, 2.5, 10.0, 3.0),
}


# centre of RING_SIDES
RING_CENTRE = (4.0, 0.5)


def draw_ring(sketch, left_out=None, grow=0.0):
    """The ring of RING_SIDES; grow moves each side that far outward."""
    for side, box in RING_SIDES.items():
        if side != left_out:
            moved = [value + grow if value > centre else value - grow
                     for value, centre in zip(box, RING_CENTRE * 2)]
            sketch.box("Activ", *moved)


def draw_caps(sketch, shift=None, labels=("TOP1", "TOP2")):
    """A row of MIM units D A B B A D over one Metal5 sheet; shift moves a group's MIMs."""
    shift = shift or {}
    sketch.box("Metal5", -1.0, -1.0, 24.0, 3.0)
    for x in (0.0, 20.0):
        sketch.box("MIM", x, -0.5, x + 2.0, 2.5)
        sketch.box("TopVia1", x + 0.8, 0.8, x + 1.2, 1.2)
        sketch.box("TopMetal1", x + 0.5, 0.5, x + 3.5, 1.5)
        sketch.box("TopVia1", x + 2.8, 0.8, x + 3.2, 1.2)
    groups = {"TOP1": ((4.0, 16.0), (0.5, 5.0), (4.0, 5.0), 4.5),
              "TOP2": ((8.0, 12.0), (-3.0, 1.5), (-3.0, -2.0), -2.5)}
    for group, (xs, column, strap, yc) in groups.items():
        dx, dy = shift.get(group, (0.0, 0.0))
        for x in xs:
            sketch.box("MIM", x, 0.0, x + 2.0, 2.0, dx, dy)
            sketch.box("TopVia1", x + 0.8, 0.8, x + 1.2, 1.2)
            sketch.box("TopMetal1", x + 0.5, column[0], x + 1.5, column[1])
        sketch.box("TopMetal1", xs[0] + 0.5, strap[0], xs[1] + 1.5, strap[1])
        sketch.box("TopVia1", 10.8, yc - 0.2, 11.2, yc + 0.2)
        for layer in ("Metal5", "Via4", "Metal4", "Via3", "Metal3"):
            size = 0.1 if layer.startswith("Via") else 0.7
            sketch.box(layer, 11.0 - size, yc - size, 11.0 + size, yc + size)
        if group in labels:
            sketch.label(group, "Metal3", 11.0, yc)


def run(*arguments):
    """Exit code, standard output and standard error of one mekal command."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        try:
            code = cli.main([str(argument) for argument in arguments])
        except SystemExit as stop:
            code = stop.code
    return code, out.getvalue(), err.getvalue()


def check(sketch, folder, *flags):
    return run("check", sketch.write(folder), sketch.cell.name, *flags)


# ----------------------------------------------------------------------------
# Limits, one grid step passes and two fail
# ----------------------------------------------------------------------------

MOVES = {"x": lambda steps: (steps * STEP, 0.0), "y": lambda steps: (0.0, steps * STEP)}


@pytest.mark.parametrize("axis", MOVES)
@pytest.mark.parametrize("steps", [1, -1, 2, -2])
def test_pair_limit(axis, steps, tmp_path):
    sketch = Sketch()
    draw_pair(sketch, {"INP": MOVES[axis](steps)})
    code, out, err = check(sketch, tmp_path, "--pair")
    if abs(steps) == 1:
        offset = f"{'+' if steps > 0 else '-'}0.005"
        pair = (offset, "+0.000") if axis == "x" else ("+0.000", offset)
        assert code == 0, out + err
        assert f"INP gate centroid at ({pair[0]}, {pair[1]}) um" in out
    else:
        word = {"x": ("left of", "right of"), "y": ("below", "above")}[axis][steps > 0]
        assert code == 1, out + err
        assert out == (f"check cell: INP gate centroid lies 0.010 um {word} the pair's axis "
                       f"(limit 0.005 um)\n")


@pytest.mark.parametrize("axis", MOVES)
@pytest.mark.parametrize("steps", [1, 2])
def test_caps_limit(axis, steps, tmp_path):
    sketch = Sketch()
    draw_caps(sketch, {"TOP1": MOVES[axis](-steps)})
    code, out, err = check(sketch, tmp_path, "--caps")
    if steps == 1:
        assert code == 0, out + err
    else:
        word = {"x": "left of", "y": "below"}[axis]
        assert code == 1, out + err
        assert out == (f"check cell: TOP1 unit centroid lies 0.010 um {word} the array's "
                       f"centre (limit 0.005 um)\n")


# ----------------------------------------------------------------------------
# Unequal centroids, each side or group by its own name
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("off", ["INP", "INN"])
def test_one_side_off(off, tmp_path):
    sketch = Sketch()
    draw_pair(sketch, {off: (0.03, 0.0)})
    code, out, err = check(sketch, tmp_path, "--pair")
    assert code == 1, out + err
    assert out == (f"check cell: {off} gate centroid lies 0.030 um right of the pair's axis "
                   f"(limit 0.005 um)\n")


@pytest.mark.parametrize("off", ["TOP1", "TOP2"])
def test_one_group_off(off, tmp_path):
    sketch = Sketch()
    draw_caps(sketch, {off: (0.0, 0.02)})
    code, out, err = check(sketch, tmp_path, "--caps")
    assert code == 1, out + err
    assert out == (f"check cell: {off} unit centroid lies 0.020 um above the array's centre "
                   f"(limit 0.005 um)\n")


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------


def test_closed_ring_passes(tmp_path):
    sketch = Sketch()
    draw_pair(sketch)
    draw_ring(sketch)
    code, out, err = check(sketch, tmp_path, "--pair", "--ring")
    assert code == 0, out + err
    assert "guard ring at (-2.000, -2.000, 10.000, 3.000) um encloses 6 of 6 devices" in out


@pytest.mark.parametrize("side", RING_SIDES)
def test_ring_side_removed_fails(side, tmp_path):
    sketch = Sketch()
    draw_pair(sketch)
    draw_ring(sketch, left_out=side)
    code, out, err = check(sketch, tmp_path, "--ring")
    assert code == 1, out + err
    assert "has no hole, so the ring is open" in out


def test_device_outside_ring_fails(tmp_path):
    sketch = Sketch()
    draw_pair(sketch)
    draw_ring(sketch)
    sketch.box("Activ", 12.0, 0.0, 13.0, 1.0)
    sketch.box("GatPoly", 12.3, -0.2, 12.7, 1.2)
    code, out, err = check(sketch, tmp_path, "--ring")
    assert code == 1, out + err
    assert out == ("check cell: device Activ at (12.000, 0.000, 13.000, 1.000) um lies "
                   "outside the guard ring's opening\n")


# ----------------------------------------------------------------------------
# Two ties, the guard ring the larger, in both drawing orders
# ----------------------------------------------------------------------------

# open outer ring boxes, by side left out
OPEN_RINGS = {
    "bottom": (-4.0, -3.5, 12.0, 5.0),
    "left":   (-4.0, -4.0, 12.0, 5.0),
    "right":  (-4.0, -4.0, 12.0, 5.0),
    "top":    (-4.0, -4.0, 12.0, 4.5),
}

# a tie without a hole, by its place beside the closed ring
SMALL_TIES = {
    "left":   (-4.0, 0.0, -3.0, 1.0),
    "inside": (-1.2, 0.0, -0.7, 1.0),
    "right":  (11.0, 0.0, 12.0, 1.0),
}

ORDERS = ("ring first", "ring last")


def two_ties(ring, tie, order):
    """The pair with a guard ring and a second tie, drawn in the given order."""
    sketch = Sketch()
    draw_pair(sketch)
    steps = (ring, tie) if order == "ring first" else (tie, ring)
    for step in steps:
        step(sketch)
    return sketch


def open_outer_ring(side, order):
    """An open ring, side left out, around the closed ring."""
    return two_ties(lambda sketch: draw_ring(sketch, left_out=side, grow=2.0), draw_ring,
                    order)


def small_tie(place, order):
    """The closed ring with a small Activ tie beside it."""
    return two_ties(draw_ring, lambda sketch: sketch.box("Activ", *SMALL_TIES[place]),
                    order)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("side", OPEN_RINGS)
def test_open_outer_ring_around_closed_ring_fails(side, order, tmp_path):
    sketch = open_outer_ring(side, order)
    code, out, err = check(sketch, tmp_path, "--ring")
    assert code == 1, out + err
    left, bottom, right, top = OPEN_RINGS[side]
    assert out == (f"check cell: the guard ring's Activ at ({left:.3f}, {bottom:.3f}, "
                   f"{right:.3f}, {top:.3f}) um has no hole, so the ring is open\n")


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("place", SMALL_TIES)
def test_closed_ring_beside_small_tie_passes(place, order, tmp_path):
    sketch = small_tie(place, order)
    code, out, err = check(sketch, tmp_path, "--ring")
    assert code == 0, out + err
    assert "guard ring at (-2.000, -2.000, 10.000, 3.000) um encloses 6 of 6 devices" in out


# ----------------------------------------------------------------------------
# Inputs the check can't judge
# ----------------------------------------------------------------------------


def garbled(tmp_path, case):
    """Arguments of mekal check for one input it must refuse."""
    sketch = Sketch()
    if case == "missing file":
        return [tmp_path / "none.gds", "cell", "--pair"]
    if case == "not GDS":
        path = tmp_path / "text.gds"
        path.write_bytes(b"<svg></svg>\n")
        return [path, "cell", "--pair"]
    if case == "missing cell":
        draw_pair(sketch)
        return [sketch.write(tmp_path), "other", "--pair"]
    if case == "empty layer":
        draw_pair(sketch)
        return [sketch.write(tmp_path), "cell", "--caps"]
    if case in ("no INP label", "INP on no gate"):
        draw_pair(sketch, labels=("INN",))
        if case == "INP on no gate":
            sketch.box("Metal1", 20.0, 0.0, 21.0, 1.0)
            sketch.label("INP", "Metal1", 20.5, 0.5)
        return [sketch.write(tmp_path), "cell", "--pair"]
    if case == "no ring":
        draw_pair(sketch)
        return [sketch.write(tmp_path), "cell", "--ring"]
    if case in ("no TOP2 label", "TOP2 on no unit"):
        draw_caps(sketch, labels=("TOP1",))
        if case == "TOP2 on no unit":
            sketch.box("Metal3", 30.0, 0.0, 31.0, 1.0)
            sketch.label("TOP2", "Metal3", 30.5, 0.5)
        return [sketch.write(tmp_path), "cell", "--caps"]
    draw_pair(sketch)
    return [sketch.write(tmp_path), "cell"]


GARBLED = {
    "missing file":    "none.gds: no such file",
    "not GDS":         "text.gds: not a GDS file",
    "missing cell":    "no cell named other",
    "empty layer":     "check cell: the layer MIM (36/0) is empty, and the caps check needs it",
    "no INP label":    "check cell: no INP label on Metal1 to Metal3",
    "INP on no gate":  "check cell: the INP net reaches no gate",
    "no ring":         "check cell: every Activ is crossed by GatPoly, so the cell has no "
                       "guard ring",
    "no TOP2 label":   "check cell: 2 MIM units lie within (8.000, 0.000, 14.000, 2.000) um "
                       "in no labelled TOP group, and not tied to BOT",
    "TOP2 on no unit": "check cell: the TOP2 net reaches no MIM unit",
    "no flag":         "name at least one check: --pair, --caps, --mirror or --ring",
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_input_fails(case, tmp_path):
    code, out, err = run("check", *garbled(tmp_path, case))
    assert code == 2
    assert out == ""
    assert GARBLED[case] in err
    assert "Traceback" not in err


# ----------------------------------------------------------------------------
# Every sweep record with the flags that mekal list --checks gives it
# ----------------------------------------------------------------------------

LISTED = [line.split() for line in run("list", "--checks", SWEEP)[1].splitlines()]
BY_NAME = {record.name: record for kind, record in RECORDS}
if not LISTED:
    raise pytest.UsageError(f"mekal list --checks prints no record of {SWEEP}")


def test_listed_flags():
    expected = {"diff_pair": ["--pair"], "cap_array": ["--caps"], "guard_ring": ["--ring"]}
    for name, *flags in LISTED:
        record = BY_NAME[name]
        ring = ["--ring"] if getattr(record, "ring", False) else []
        own = expected.get(kind_of(record), [])
        if kind_of(record) == "current_mirror":
            own = ["--mirror", record.pattern]
        assert flags == own + ring, name
    silent = {record.name for kind, record in RECORDS} - {name for name, *_ in LISTED}
    assert all(kind_of(BY_NAME[name]) == "switch" and not BY_NAME[name].ring
               for name in silent), silent


@pytest.mark.parametrize("line", LISTED, ids=[line[0] for line in LISTED])
def test_sweep_record_passes(line, tmp_path):
    name, *flags = line
    record = BY_NAME[name]
    path = tmp_path / f"{name}.gds"
    GENERATORS[kind_of(record)][1].generate(record).write(str(path))
    code, out, err = run("check", path, name, *flags)
    assert code == 0, out + err
    assert out.startswith(f"check {name}: pass; ")
