# ============================================================================
# test_row_tracks.py : Metal2 tracks of a MOS row at rule limits
# ============================================================================

import pytest

from mekal import route, tech
from mekal.canvas import Canvas
from mekal.devices import mos

MODEL = "sg13_hv_nmos"

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------


def row_spec(w, l, fingers, track_w=0.0):
    gates = [mos.DUMMY] + ["G"] * fingers + [mos.DUMMY]
    core = ["A" if index % 2 == 0 else "B" for index in range(fingers + 1)]
    strips = [core[0]] + core + [core[-1]]
    return mos.RowSpec(MODEL, w, l, gates, strips, top="G", off="S", tracks=["A", "B"],
                       track_w=track_w)


def draw(w, l=0.45, fingers=2, track_w=0.0, x0=0.0):
    canvas = Canvas("row")
    row = mos.draw_row(canvas, row_spec(w, l, fingers, track_w), x0, 0.0)
    return canvas, row


def cuts_in(canvas, box):
    """Via1 cuts that lie inside a box."""
    found = []
    for shape in canvas.cell.shapes(canvas.layer("Via1")).each():
        cut = shape.dbox
        if cut.left >= box[0] - 1e-9 and cut.right <= box[2] + 1e-9 and \
                cut.bottom >= box[1] - 1e-9 and cut.top <= box[3] + 1e-9:
            found.append((cut.left, cut.bottom, cut.right, cut.top))
    return found


def metal2(canvas, net):
    return [box for box, owner in canvas.conductors["Metal2"] if owner == net]


def gap(first, second):
    return round(max(second[1] - first[3], first[1] - second[3]), 4)


# ----------------------------------------------------------------------------
# Gate bar track: Metal2 endcap over the drawn Via1 cuts (Mn.c1)
# ----------------------------------------------------------------------------


def test_bar_endcap_holds_when_cuts_round_either_way():
    # Fingers of an odd number of grid steps put their centres between two
    # grid points, so each cut rounds left or right and the track must follow.
    rounded = set()
    for l in (0.455, 0.995, 3.435):
        for x0 in (0.0, 0.005, 0.01, 0.015):
            canvas, row = draw(1.2, l, fingers=3, x0=x0)
            track = row.bar_track["G"]
            cuts = cuts_in(canvas, track)
            assert len(cuts) == 3
            for (x1, x2), cut in zip(row.fingers[1:-1], sorted(cuts)):
                rounded.add(round(cut[0] - ((x1 + x2) / 2 - tech.rule("V1.a") / 2), 4))
            left = round(min(c[0] for c in cuts) - track[0], 4)
            right = round(track[2] - max(c[2] for c in cuts), 4)
            assert min(left, right) == tech.rule("Mn.c1"), (l, x0, left, right)
            assert max(left, right) == tech.rule("Mn.c1"), (l, x0, left, right)
    assert rounded == {-tech.GRID / 2, tech.GRID / 2}


def test_bar_endcap_on_an_even_finger():
    canvas, row = draw(1.2, 0.46, fingers=3)
    track = row.bar_track["G"]
    cuts = cuts_in(canvas, track)
    assert round(min(c[0] for c in cuts) - track[0], 4) == tech.rule("Mn.c1")
    assert round(track[2] - max(c[2] for c in cuts), 4) == tech.rule("Mn.c1")


# ----------------------------------------------------------------------------
# Track widths centred on the grid, and their pitch
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("width, centred", [
    (0.2, 0.2), (0.205, 0.21), (0.385, 0.39), (0.395, 0.4), (0.505, 0.51), (0.51, 0.51),
    (2.835, 2.84),
])
def test_centred_width(width, centred):
    assert tech.centred_width(width) == centred


# a track just under and just over the width past which Mn.e holds
@pytest.mark.parametrize("track_w, drawn, space", [
    (0.385, 0.39, "Mn.b"), (0.39, 0.39, "Mn.b"), (0.395, 0.40, "Mn.e"), (0.505, 0.51, "Mn.e"),
])
def test_track_gap_is_the_rule(track_w, drawn, space):
    canvas, row = draw(3.0, track_w=track_w)
    (a,), (b,) = metal2(canvas, "A"), metal2(canvas, "B")
    for box in (a, b):
        assert round(box[3] - box[1], 4) == drawn
    assert gap(a, b) == tech.rule(space)


@pytest.mark.parametrize("current, least, drawn", [
    (0.5, 0.2, 0.61),           # two Via2 cuts side by side with Vn.c, already centred
    (1.41, 0.705, 0.71),        # the line's own width, an odd count of grid steps
])
def test_router_wire_is_centred(current, least, drawn):
    assert tech.line_width("Metal2", current) == pytest.approx(least)
    assert route.wire_width("Metal2", current) == pytest.approx(drawn)


# ----------------------------------------------------------------------------
# Least finger width: the cuts, or wide tracks beside the gate bar's track
# ----------------------------------------------------------------------------


def test_least_w_by_hand():
    # two least tracks: the cuts with their Metal1 endcap
    assert mos.least_w_for_tracks(2) == pytest.approx(
        tech.rule("Mn.a") + tech.rule("Mn.b") + tech.rule("V1.a") + 2 * tech.rule("V1.c1"))
    # two 2.84 um tracks: their span and the wide space to the bar's track
    pitch = 2.84 + tech.rule("Mn.e")
    reach = tech.rule("Gat.c") + tech.rule("Gat.b") + \
        (tech.rule("Cnt.a") + 2 * tech.rule("Cnt.d")) / 2 - tech.rule("Mn.a") / 2
    assert mos.least_w_for_tracks(2, 2.84) == pytest.approx(
        pitch + 2.84 + 2 * (tech.rule("Mn.e") - reach))
    assert mos.least_w_for_tracks(2, 2.835) == mos.least_w_for_tracks(2, 2.84)


@pytest.mark.parametrize("track_w", [0.0, 2.84])
def test_least_w_draws_and_one_step_less_is_refused(track_w):
    least = mos.least_w_for_tracks(2, track_w or None)
    for w in (least, tech.snap(least + tech.GRID)):
        canvas, row = draw(w, track_w=track_w)
        bar = row.bar_track["G"]
        (b,) = metal2(canvas, "B")
        assert gap(b, bar) >= mos.track_space(track_w or mos.track_width()) - 1e-9
        for net in ("A", "B"):
            track = metal2(canvas, net)[0]
            for cut in cuts_in(canvas, track):
                assert cut[1] - row.activ[1] >= tech.rule("V1.c1") - 1e-9
                assert row.activ[3] - cut[3] >= tech.rule("V1.c1") - 1e-9
    space = "Mn.e" if track_w else "Mn.b"
    with pytest.raises(tech.RuleError, match=rf"^w: .*\(Mn.a, {space}, V1.c1\)"):
        draw(tech.snap(least - tech.GRID), track_w=track_w)
    with pytest.raises(tech.RuleError, match=rf"^w: .*\(Mn.a, {space}, V1.c1\)"):
        mos.check_size(MODEL, tech.snap(least - tech.GRID), 0.45, 2, track_w or None)


def test_wide_tracks_meet_the_bar_at_the_limit():
    canvas, row = draw(mos.least_w_for_tracks(2, 2.84), track_w=2.84)
    (b,) = metal2(canvas, "B")
    assert gap(b, row.bar_track["G"]) == tech.rule("Mn.e")
