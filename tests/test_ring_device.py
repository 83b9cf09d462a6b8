# ============================================================================
# test_ring_device.py : guard rings around one MOS row
# ============================================================================

import klayout.db as db
import pytest

from mekal import tech
from mekal.primitives import guard_ring
from mekal.primitives.guard_ring import GuardRing
from mekal.verify.ring import check_ring

from conftest import RECORDS

RINGS = [record for kind, record in RECORDS if kind == "guard_ring"]

# the least opening of each pairing for a 2-finger row of w = 1, l = 0.5
ROW = dict(w=1.0, l=0.5, fingers=2)
PAIRINGS = {
    "sub_n": ("substrate", "n"),
    "nw_p":  ("nwell", "p"),
    "sub_p": ("substrate", "p"),
    "nw_n":  ("nwell", "n"),
}


def ring(kind, device, inner_w, inner_h, **change):
    return GuardRing(name="ring", kind=kind, inner_w=inner_w, inner_h=inner_h,
                     device=device, **{**ROW, **change})


def hand_opening(kind, device):
    """Width and height of the least opening, from the rule values alone."""
    r = tech.rule
    strip = r("Cnt.a") + 2 * r("Cnt.f")
    gates = ROW["fingers"] + 2
    length = gates * ROW["l"] + (gates + 1) * strip
    over = max(r("TGO.a"), r("TGO.c"))
    bar_top = ROW["w"] + r("Gat.c") + r("Gat.b") + r("Cnt.a") + 2 * r("Cnt.d")
    width = length + 2 * (over + r("TGO.b"))
    height = (over + r("TGO.b")) + max(ROW["w"] + over, bar_top) + r("TGO.b")
    if {"substrate": "n", "nwell": "p"}[kind] != device:
        extra = 2 * (0.30 + r("NW.e") + r("NW.f"))
        width, height = width + extra, height + extra
    return round(width, 3), round(height, 3)


def written_layout(record, tmp_path):
    path = tmp_path / f"{record.name}.gds"
    guard_ring.generate(record).write(str(path))
    layout = db.Layout()
    layout.read(str(path))
    return str(path), layout


# ----------------------------------------------------------------------------
# Sweep records
# ----------------------------------------------------------------------------


def test_every_sweep_ring_guards_a_device():
    assert RINGS
    for record in RINGS:
        assert record.device in ("n", "p"), record.name


def test_sweep_holds_both_pairings_of_each_kind():
    pairings = {(record.kind, record.own_tie) for record in RINGS}
    assert pairings == {(kind, own) for kind in ("substrate", "nwell") for own in (False, True)}


# ----------------------------------------------------------------------------
# The opening
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("kind, device", PAIRINGS.values(), ids=PAIRINGS.keys())
def test_least_opening_against_hand(kind, device):
    record = ring(kind, device, 80.0, 80.0)
    assert guard_ring.guarded_size(record) == pytest.approx(hand_opening(kind, device),
                                                            abs=1e-9)


@pytest.mark.parametrize("kind, device", PAIRINGS.values(), ids=PAIRINGS.keys())
def test_least_opening_accepted(kind, device, tmp_path):
    width, height = hand_opening(kind, device)
    path, _ = written_layout(ring(kind, device, width, height), tmp_path)
    assert check_ring(path, "ring") == []


@pytest.mark.parametrize("kind, device", PAIRINGS.values(), ids=PAIRINGS.keys())
@pytest.mark.parametrize("short", ["inner_w", "inner_h"])
def test_opening_one_step_short_refused(kind, device, short):
    width, height = hand_opening(kind, device)
    sizes = {"inner_w": width, "inner_h": height}
    sizes[short] = round(sizes[short] - tech.GRID, 3)
    with pytest.raises(tech.RuleError) as caught:
        ring(kind, device, sizes["inner_w"], sizes["inner_h"])
    message = str(caught.value)
    assert message.startswith("inner_w, inner_h: ")
    assert f"{sizes['inner_w']} x {sizes['inner_h']} um" in message, message
    assert f"needs {width} x {height} um" in message, message


# ----------------------------------------------------------------------------
# Records that are refused
# ----------------------------------------------------------------------------

REFUSED = {
    "device_unknown":   (dict(device="q"),                        "device",  "n, p"),
    "l_n_under":        (dict(device="n", l=0.445),               "l",       "Gat.a3"),
    "l_p_under":        (dict(device="p", kind="nwell", l=0.395), "l",       "Gat.a4"),
    "w_under_tracks":   (dict(w=0.695),                           "w",       "Mn.b"),
    "w_off_grid":       (dict(w=1.002),                           "w",       "5 nm grid"),
    "fingers_0":        (dict(fingers=0),                         "fingers", "at least one"),
    "fingers_float":    (dict(fingers=2.0),                       "fingers", "whole number"),
    "w_without_device": (dict(device="", fingers=0, l=0.0),       "w",       "without a device"),
    "fingers_alone":    (dict(device="", w=0.0, l=0.0),           "fingers", "without a device"),
}


@pytest.mark.parametrize("change, parameter, wording", REFUSED.values(), ids=REFUSED.keys())
def test_refused(change, parameter, wording):
    values = dict(name="ring", kind="substrate", inner_w=20.0, inner_h=20.0, device="n",
                  **ROW)
    with pytest.raises(tech.RuleError) as caught:
        GuardRing(**{**values, **change})
    message = str(caught.value)
    assert message.split(":")[0].split(",")[0].strip() == parameter, message
    assert wording in message, message


def test_least_row_accepted():
    record = ring("substrate", "n", 20.0, 20.0, w=0.7, l=0.45, fingers=1)
    assert record.ports == ["D", "G", "S", "VSS"]


# ----------------------------------------------------------------------------
# Latch-up distance of the guarded row
# ----------------------------------------------------------------------------

LARGE = dict(inner_w=60.0, width=1.0, w=5.0, l=2.0, fingers=10)


def large(kind, device, inner_h):
    values = {**LARGE}
    inner_w = values.pop("inner_w")
    return GuardRing(name="large", kind=kind, inner_w=inner_w, inner_h=inner_h,
                     device=device, **values)


def test_row_just_inside_latchup_limit():
    guard_ring.generate(large("substrate", "n", 39.82))


def test_row_just_past_latchup_limit():
    with pytest.raises(tech.RuleError, match=r"^fingers, w: .*\(LU\.b\)"):
        guard_ring.generate(large("substrate", "n", 39.825))


def test_pmos_row_names_its_rule():
    with pytest.raises(tech.RuleError, match=r"\(LU\.a\)"):
        guard_ring.generate(large("nwell", "p", 40.0))


def test_own_tie_is_the_latchup_tie():
    record = large("nwell", "n", 60.0)
    guard_ring.generate(record)


# ----------------------------------------------------------------------------
# Wells of the two pairings with a tie of their own
# ----------------------------------------------------------------------------


def layer_region(layout, name):
    index = layout.find_layer(*tech.LAYERS[name])
    cell = layout.top_cell()
    return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


@pytest.mark.parametrize("kind, device", [("nwell", "n"), ("substrate", "p")],
                         ids=["nw_n", "sub_p"])
def test_own_tie_wells(kind, device, tmp_path):
    width, height = hand_opening(kind, device)
    _, layout = written_layout(ring(kind, device, width + 2.0, height + 2.0), tmp_path)
    gates = (layer_region(layout, "GatPoly") & layer_region(layout, "Activ")).merged()
    in_well = gates & layer_region(layout, "NWell")
    if device == "n":
        assert in_well.is_empty(), in_well.to_s()
    else:
        assert (gates - in_well).is_empty()
