# ============================================================================
# test_wiring.py : via stacks, net spacing and atomic writes
# ============================================================================

import math
import os

import klayout.db as db
import pytest

from mekal import tech
from mekal.canvas import Canvas, ShortError
from mekal.devices import via

# ----------------------------------------------------------------------------
# Cuts for a path current
# ----------------------------------------------------------------------------

CURRENTS = [
    ("Via1", 0.0,  1),
    ("Cont", 0.0,  1),
    ("Via2", 0.0,  1),
    ("Via1", 0.4,  1),
    ("Via1", 0.41, 2),
    ("Via1", 0.81, 3),
    ("Cont", 0.3,  1),
    ("Cont", 0.31, 2),
    ("Cont", 0.81, 3),
    ("Via2", 1.2,  3),
]


@pytest.mark.parametrize("cut, current, count", CURRENTS)
def test_cuts_for_current(cut, current, count):
    assert via.cuts_for_current(cut, current) == count
    if current > 0:
        assert count == math.ceil(round(current / tech.CUT_MAX_MA[cut], 9))


@pytest.mark.parametrize("cut", ["Cont", "Via1", "Via2"])
def test_cuts_refuse_negative_current(cut):
    with pytest.raises(ValueError, match="current_ma"):
        via.cuts_for_current(cut, -0.1)


# ----------------------------------------------------------------------------
# Via stack from Activ to Metal3
# ----------------------------------------------------------------------------

CUT_SIZES = {"Cont": "Cnt.a", "Via1": "V1.a", "Via2": "Vn.a"}

# metal above and below each cut, with the enclosure it needs
ENCLOSURES = {
    "Cont": [("Metal1", "M1.c1")],
    "Via1": [("Metal1", "V1.c1"), ("Metal2", "Mn.c1")],
    "Via2": [("Metal2", "Vn.c1"), ("Metal3", "Mn.c1")],
}


def shapes(canvas, name):
    index = canvas.layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return []
    return [shape.dbox for shape in canvas.cell.shapes(index).each()]


@pytest.fixture
def stack():
    canvas = Canvas("stack")
    top = via.via_stack(canvas, "OUT", 1.0, 2.0, "Activ", "Metal3", columns=2, rows=3)
    return canvas, top


@pytest.mark.parametrize("cut", CUT_SIZES)
def test_stack_cuts(stack, cut):
    canvas, _ = stack
    cuts = shapes(canvas, cut)
    assert len(cuts) == 6
    side = tech.rule(CUT_SIZES[cut])
    for box in cuts:
        assert box.width() == pytest.approx(side, abs=1e-6)
        assert box.height() == pytest.approx(side, abs=1e-6)


@pytest.mark.parametrize("cut", ENCLOSURES)
def test_stack_enclosure(stack, cut):
    canvas, _ = stack
    for metal, rule in ENCLOSURES[cut]:
        pads = shapes(canvas, metal)
        assert len(pads) == 1, metal
        pad = pads[0]
        least = tech.rule(rule)
        for box in shapes(canvas, cut):
            margins = (box.left - pad.left, box.bottom - pad.bottom,
                       pad.right - box.right, pad.top - box.top)
            assert min(margins) >= least - 1e-6, (metal, cut, margins)


def test_stack_top_pad(stack):
    canvas, top = stack
    assert shapes(canvas, "Metal3") == [db.DBox(*top)]


@pytest.mark.parametrize("bottom, top", [("Metal3", "Metal1"), ("Metal2", "Metal2"),
                                         ("Activ", "GatPoly")])
def test_stack_refuses_downward(bottom, top):
    with pytest.raises(ValueError):
        via.via_stack(Canvas("stack"), "OUT", 0.0, 0.0, bottom, top)


# ----------------------------------------------------------------------------
# Spacing between nets
# ----------------------------------------------------------------------------


def pair_of_wires(layer, width, gap, other_width=0.20, net="B"):
    """A wire of net A, then a wire of net at gap above it."""
    canvas = Canvas("wires")
    canvas.box(layer, 0.0, 0.0, 2.0, width, net="A", check=True)
    canvas.box(layer, 0.0, width + gap, 2.0, width + gap + other_width, net=net, check=True)
    return canvas


SPACINGS = [
    ("Metal2", 0.20, 0.205, False),
    ("Metal2", 0.20, 0.21,  True),
    ("Metal3", 0.20, 0.205, False),
    ("Metal3", 0.20, 0.21,  True),
    ("Metal1", 0.20, 0.175, False),
    ("Metal1", 0.20, 0.18,  True),
    ("Metal1", 0.40, 0.215, False),
    ("Metal1", 0.40, 0.22,  True),
]


@pytest.mark.parametrize("layer, width, gap, accepted", SPACINGS)
def test_spacing(layer, width, gap, accepted):
    if accepted:
        pair_of_wires(layer, width, gap)
        return
    with pytest.raises(ShortError) as caught:
        pair_of_wires(layer, width, gap)
    message = str(caught.value)
    assert "net A" in message and "net B" in message, message


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal3"])
def test_same_net_may_touch(layer):
    pair_of_wires(layer, 0.20, 0.0, net="A")
    pair_of_wires(layer, 0.20, 0.05, net="A")


@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
def test_touching_nets_refused(layer):
    with pytest.raises(ShortError):
        pair_of_wires(layer, 0.20, 0.0)


@pytest.mark.parametrize("step, accepted", [(0.15, True), (0.14, False)])
def test_diagonal_gap(step, accepted):
    canvas = Canvas("corner")
    canvas.box("Metal2", 0.0, 0.0, 1.0, 0.2, net="A", check=True)
    if accepted:
        canvas.box("Metal2", 1.0 + step, 0.2 + step, 2.0, 0.4 + step, net="B", check=True)
        return
    with pytest.raises(ShortError):
        canvas.box("Metal2", 1.0 + step, 0.2 + step, 2.0, 0.4 + step, net="B", check=True)


# ----------------------------------------------------------------------------
# Atomic write
# ----------------------------------------------------------------------------


class Watched:
    """Stands in for the canvas layout and notes where it is written."""

    def __init__(self, layout, target, fail=False):
        self.layout = layout
        self.target = target
        self.fail = fail
        self.paths = []
        self.target_before = []

    def write(self, path):
        self.paths.append(path)
        self.target_before.append(os.path.exists(self.target) and
                                  open(self.target, "rb").read())
        if self.fail:
            with open(path, "wb") as stream:
                stream.write(b"half")
            raise OSError("disk full")
        self.layout.write(path)


def small_canvas():
    canvas = Canvas("small")
    canvas.box("Metal1", 0.0, 0.0, 1.0, 0.2, net="A")
    return canvas


def test_write_leaves_one_file(tmp_path):
    target = tmp_path / "small.gds"
    small_canvas().write(str(target))
    assert os.listdir(tmp_path) == ["small.gds"]
    layout = db.Layout()
    layout.read(str(target))
    assert layout.cell("small") is not None


def test_write_goes_through_other_file(tmp_path):
    target = tmp_path / "small.gds"
    canvas = small_canvas()
    canvas.layout = watched = Watched(canvas.layout, str(target))
    canvas.write(str(target))
    assert len(watched.paths) == 1
    assert os.path.abspath(watched.paths[0]) != str(target)
    assert watched.target_before == [False]
    assert os.listdir(tmp_path) == ["small.gds"]


def test_failed_write_keeps_old_file(tmp_path):
    target = tmp_path / "small.gds"
    target.write_bytes(b"earlier view")
    canvas = small_canvas()
    canvas.layout = Watched(canvas.layout, str(target), fail=True)
    with pytest.raises(OSError):
        canvas.write(str(target))
    assert target.read_bytes() == b"earlier view"
    assert os.listdir(tmp_path) == ["small.gds"]


def test_failed_write_leaves_nothing(tmp_path):
    target = tmp_path / "small.gds"
    canvas = small_canvas()
    canvas.layout = Watched(canvas.layout, str(target), fail=True)
    with pytest.raises(OSError):
        canvas.write(str(target))
    assert os.listdir(tmp_path) == []
