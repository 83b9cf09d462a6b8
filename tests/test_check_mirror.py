# ============================================================================
# test_check_mirror.py : the mirror check on synthetic mirror cells
# ============================================================================

import pytest

from mekal import place
from test_check import STEP, Sketch, run

DRAINS  = {"A": "X1", "B": "X2"}
DEVICES = {"input": "A", "output": "B"}
PORTS   = ("IN", "OUT", "VS")

# ----------------------------------------------------------------------------
# Synthetic mirror, in um
# ----------------------------------------------------------------------------
# The mirror row has n fingers of L 0.5 um at a pitch of 1 um between two
# dummies, so its axis lies at x = n / 2 + 0.75 and y = 0.5. The input
# cascode joins X1 to IN and the output cascode X2 to OUT.


def strip_x(strip):
    """Centre of the diffusion strip left of a slot."""
    return strip - 0.25


def draw_via(sketch, layer, x, y):
    sketch.box(layer, x - 0.05, y - 0.05, x + 0.05, y + 0.05)


def draw_contact(sketch, x, y):
    sketch.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def draw_mirror(sketch, order="BAAB", shift=None, labels=PORTS, cascodes=("IN", "OUT")):
    """A mirror row in a finger order, A the input and B the output.

    shift moves a device's gate centroid by (dx, dy): its GatPoly moves by dx,
    and its channels grow by twice dy at their top (dy > 0) or bottom.
    """
    shift = shift or {}
    count = len(order)
    strips = place.strip_nets(list(order), DRAINS, "VS")
    right = count + 2.0
    sketch.box("Activ", -0.5, 0.0, right, 1.0)

    # dummies, with their channels taller than any shifted finger's
    for slot in (0, count + 1):
        sketch.box("Activ", slot, -0.5, slot + 0.5, 1.5)
        sketch.box("GatPoly", slot, -0.7, slot + 0.5, 1.7)

    # fingers on IN through one strap above the row
    for index, side in enumerate(order):
        device = "input" if side == "A" else "output"
        dx, dy = shift.get(device, (0.0, 0.0))
        x = index + 1.0
        sketch.box("GatPoly", x + dx, -0.2, x + dx + 0.5, 1.6)
        if dy:
            bottom, top = (1.0, 1.0 + 2 * dy) if dy > 0 else (2 * dy, 0.0)
            sketch.box("Activ", x + dx, bottom, x + dx + 0.5, top)
        draw_contact(sketch, x + 0.25, 1.43)
    sketch.box("Metal1", 0.9, 1.3, 11.4, 1.6)

    # strips: VS down to a strap under the row, X1 and X2 up to Metal3 straps
    sketch.box("Metal1", -0.5, -1.0, right, -0.7)
    heights = {"X1": 2.15, "X2": 2.75}
    for strip, net in enumerate(strips, start=1):
        x = strip_x(strip)
        draw_contact(sketch, x, 0.5)
        if net == "VS":
            sketch.box("Metal1", x - 0.15, -1.0, x + 0.15, 0.7)
            continue
        sketch.box("Metal1", x - 0.15, 0.3, x + 0.15, 0.7)
        draw_via(sketch, "Via1", x, 0.5)
        sketch.box("Metal2", x - 0.15, 0.3, x + 0.15, heights[net] + 0.15)
        draw_via(sketch, "Via2", x, heights[net])
    sketch.box("Metal3", 0.5, 2.0, 10.4, 2.3)
    sketch.box("Metal3", 0.5, 2.6, 13.4, 2.9)

    # cascodes, X1 to IN at x = 10 and X2 to OUT at x = 13
    for x, (drain, low) in zip((10.0, 13.0), (("IN", 2.15), ("OUT", 2.75))):
        if drain not in cascodes:
            continue
        sketch.box("Activ", x, 4.0, x + 1.5, 5.0)
        sketch.box("GatPoly", x + 0.5, 3.8, x + 1.0, 5.2)
        draw_contact(sketch, x + 0.25, 4.5)
        sketch.box("Metal1", x + 0.1, 4.3, x + 0.4, 4.7)
        draw_via(sketch, "Via1", x + 0.25, 4.5)
        sketch.box("Metal2", x + 0.1, low - 0.15, x + 0.4, 4.7)
        draw_via(sketch, "Via2", x + 0.25, low)
        draw_contact(sketch, x + 1.25, 4.5)
    if "IN" in cascodes:
        sketch.box("Metal1", 11.1, 1.3, 11.4, 4.7)
    sketch.box("Metal1", 14.1, 4.3, 14.4, 4.7)

    spots = {"IN": (11.25, 1.45), "VS": (1.0, -0.85), "OUT": (14.25, 4.5)}
    for port in labels:
        sketch.label(port, "Metal1", *spots[port])


def check(sketch, folder, *flags):
    return run("check", sketch.write(folder), sketch.cell.name, "--mirror", *flags)


# ----------------------------------------------------------------------------
# Orders as drawn
# ----------------------------------------------------------------------------


def test_centroid_order_passes(tmp_path):
    sketch = Sketch()
    draw_mirror(sketch, "BAAB")
    code, out, err = check(sketch, tmp_path)
    assert code == 0, out + err
    assert out == ("check cell: pass; input gate centroid of 2 fingers at (+0.000, +0.000) "
                   "um from the mirror row's axis; output gate centroid of 2 fingers at "
                   "(+0.000, +0.000) um from the mirror row's axis\n")


def test_interdigitated_order_passes(tmp_path):
    # ABBB at a pitch of 1 um: A at -1.5 um, B at (-0.5 + 0.5 + 1.5) / 3 = +0.5 um
    sketch = Sketch()
    draw_mirror(sketch, "ABBB")
    code, out, err = check(sketch, tmp_path, "interdigitated")
    assert code == 0, out + err
    assert "input gate centroid of 1 finger at (-1.500, +0.000) um" in out
    assert "output gate centroid of 3 fingers at (+0.500, +0.000) um" in out


def test_interdigitated_row_fails_as_centroid(tmp_path):
    sketch = Sketch()
    draw_mirror(sketch, "ABBB")
    code, out, err = check(sketch, tmp_path, "centroid")
    assert code == 1, out + err
    assert out == ("check cell: input gate centroid lies 1.500 um left of the mirror row's "
                   "axis (limit 0.005 um)\n"
                   "check cell: output gate centroid lies 0.500 um right of the mirror row's "
                   "axis (limit 0.005 um)\n")


def test_reversed_interdigitated_order_fails(tmp_path):
    sketch = Sketch()
    draw_mirror(sketch, "BBBA")
    code, out, err = check(sketch, tmp_path, "interdigitated")
    assert code == 1, out + err
    assert out == ("check cell: input gate centroid lies 3.000 um right of its interdigitated "
                   "place at -1.500 um from the mirror row's axis (limit 0.005 um)\n"
                   "check cell: output gate centroid lies 1.000 um left of its interdigitated "
                   "place at +0.500 um from the mirror row's axis (limit 0.005 um)\n")


# ----------------------------------------------------------------------------
# Limits, one grid step passes and two fail, each device in turn
# ----------------------------------------------------------------------------

MOVES = {"x": lambda steps: (steps * STEP, 0.0), "y": lambda steps: (0.0, steps * STEP)}
WORDS = {"x": ("left of", "right of"), "y": ("below", "above")}
ORDERS = {"centroid": "BBAABB", "interdigitated": "ABBB"}
PLACES = {"centroid": {"input": "+0.000", "output": "+0.000"},
          "interdigitated": {"input": "-1.500", "output": "+0.500"}}


@pytest.mark.parametrize("pattern", ORDERS)
@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("axis", MOVES)
@pytest.mark.parametrize("steps", [1, -1, 2, -2])
def test_mirror_limit(pattern, device, axis, steps, tmp_path):
    sketch = Sketch()
    draw_mirror(sketch, ORDERS[pattern], {device: MOVES[axis](steps)})
    code, out, err = check(sketch, tmp_path, pattern)
    reference = "the mirror row's axis"
    if pattern == "interdigitated":
        reference = f"its interdigitated place at {PLACES[pattern][device]} um from " + reference
    if abs(steps) == 1:
        assert code == 0, out + err
        offset = f"{'+' if steps > 0 else '-'}0.005"
        if axis == "x":
            place_x = float(PLACES[pattern][device]) + steps * STEP
            expected = (f"{'+' if place_x >= 0 else '-'}{abs(place_x):.3f}", "+0.000")
        else:
            expected = (PLACES[pattern][device], offset)
        count = ORDERS[pattern].count(DEVICES[device])
        noun = "finger" if count == 1 else "fingers"
        assert (f"{device} gate centroid of {count} {noun} at ({expected[0]}, "
                f"{expected[1]}) um from the mirror row's axis") in out, out
    else:
        word = WORDS[axis][steps > 0]
        assert code == 1, out + err
        assert out == (f"check cell: {device} gate centroid lies 0.010 um {word} {reference} "
                       f"(limit 0.005 um)\n")


# ----------------------------------------------------------------------------
# Inputs the check can't judge
# ----------------------------------------------------------------------------


def garbled(tmp_path, case):
    """Arguments of mekal check for one mirror input it must refuse."""
    sketch = Sketch()
    if case == "no gate layer":
        sketch.box("Metal1", 0.0, 0.0, 1.0, 1.0)
        return [sketch.write(tmp_path), "cell", "--mirror"]
    if case.startswith("no ") and case.endswith(" label"):
        port = case.split()[1]
        draw_mirror(sketch, labels=[name for name in PORTS if name != port])
    elif case == "IN on no gate":
        draw_mirror(sketch, labels=("OUT", "VS"))
        sketch.box("Metal1", 20.0, 0.0, 21.0, 1.0)
        sketch.label("IN", "Metal1", 20.5, 0.5)
    elif case == "no output cascode":
        draw_mirror(sketch, cascodes=("IN",))
    elif case == "no input cascode":
        draw_mirror(sketch, cascodes=("OUT",))
    elif case == "X1 on X2":
        draw_mirror(sketch)
        sketch.box("Metal3", 9.0, 2.0, 9.3, 2.9)
    elif case == "finger off VS":
        draw_mirror(sketch, labels=("IN", "OUT"))
        sketch.box("Metal1", 30.0, 0.0, 31.0, 1.0)
        sketch.label("VS", "Metal1", 30.5, 0.5)
    elif case == "unknown pattern":
        draw_mirror(sketch)
        return [sketch.write(tmp_path), "cell", "--mirror", "diagonal"]
    return [sketch.write(tmp_path), "cell", "--mirror"]


GARBLED = {
    "no gate layer":     "check cell: the layer GatPoly (5/0) is empty, and the mirror "
                         "check needs it",
    "no IN label":       "check cell: no IN label on Metal1 to Metal3, so the mirror's IN "
                         "can't be found",
    "no OUT label":      "check cell: no OUT label on Metal1 to Metal3",
    "no VS label":       "check cell: no VS label on Metal1 to Metal3",
    "IN on no gate":     "check cell: the IN net reaches no gate (GatPoly over Activ), so "
                         "the mirror row can't be found",
    "no output cascode": "reaches neither IN nor OUT through a cascode finger, so its "
                         "device can't be told",
    "no input cascode":  "reaches neither IN nor OUT through a cascode finger, so its "
                         "device can't be told",
    "X1 on X2":          "reaches both IN and OUT through a cascode finger, so its device "
                         "can't be told",
    "finger off VS":     "has no side on VS, so its source and drain can't be told",
    "unknown pattern":   "argument --mirror: invalid choice: 'diagonal'",
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_mirror_fails(case, tmp_path):
    code, out, err = run("check", *garbled(tmp_path, case))
    assert code == 2
    assert out == ""
    assert GARBLED[case] in err
    assert "Traceback" not in err
