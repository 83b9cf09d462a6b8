# ============================================================================
# test_ring_check.py : ring check on good and broken rings
# ============================================================================

import random
from pathlib import Path

import klayout.db as db
import pytest

from mekal import cli, sweep
from mekal.canvas import Canvas
from mekal.primitives import guard_ring
from mekal.primitives.guard_ring import GuardRing
from mekal.verify.ring import RingCheckError, check_ring

SWEEP = Path(__file__).resolve().parents[1] / "designs" / "primitives" / "sweep.toml"
RINGS = [record for kind, record in sweep.load(SWEEP) if kind == "guard_ring"]
KINDS = ("substrate", "nwell")


def small(kind):
    return GuardRing(name=f"ring_{kind}", kind=kind, inner_w=2.0, inner_h=2.0)


def written(canvas, tmp_path):
    path = tmp_path / f"{canvas.name}.gds"
    canvas.write(str(path))
    return str(path)


def failures_of(canvas, tmp_path):
    return check_ring(written(canvas, tmp_path), canvas.name)


def clear(canvas, name):
    canvas.cell.shapes(canvas.layer(name)).clear()


def cut(canvas, box):
    gap = db.Region(db.DBox(*box).to_itype(canvas.layout.dbu))
    for name in ("Activ", "Metal1", "Cont"):
        shapes = canvas.cell.shapes(canvas.layer(name))
        kept = db.Region(shapes) - gap
        shapes.clear()
        shapes.insert(kept)


# ----------------------------------------------------------------------------
# Good rings
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("record", RINGS, ids=lambda record: record.name)
def test_sweep_ring_passes(record, tmp_path):
    assert failures_of(guard_ring.generate(record), tmp_path) == []


# ----------------------------------------------------------------------------
# Broken rings
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("kind", KINDS)
def test_open_ring_fails(kind, tmp_path):
    record = small(kind)
    canvas = Canvas(record.name)
    inner = (0.0, 0.0, record.inner_w, record.inner_h)
    guard_ring.draw_ring(canvas, kind, inner, record.width, record.net, closed=False)
    canvas.label(record.net, "Metal1", (0.0, -record.width, record.inner_w, 0.0))
    failures = failures_of(canvas, tmp_path)
    assert any("no hole" in failure for failure in failures), failures


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("gap", [False, True], ids=["whole", "gap"])
def test_one_grid_gap_fails(kind, gap, tmp_path):
    record = small(kind)
    canvas = guard_ring.generate(record)
    if gap:
        x = record.inner_w
        cut(canvas, (x - 0.1, 1.0, x + record.width + 0.1, 1.005))
    failures = failures_of(canvas, tmp_path)
    if gap:
        assert any("no hole" in failure for failure in failures), failures
    else:
        assert failures == []


def test_two_holes_fail(tmp_path):
    record = small("nwell")
    canvas = guard_ring.generate(record)
    canvas.box("Activ", 0.0, 0.9, record.inner_w, 1.2)
    canvas.box("Metal1", 0.0, 0.9, record.inner_w, 1.2)
    failures = failures_of(canvas, tmp_path)
    assert any("2 holes" in failure for failure in failures), failures


def test_floating_contact_fails(tmp_path):
    canvas = guard_ring.generate(small("substrate"))
    canvas.box("Cont", 0.9, 0.9, 1.06, 1.06)
    failures = failures_of(canvas, tmp_path)
    assert any("on neither Activ nor GatPoly" in failure for failure in failures), failures


def test_contact_off_the_ring_fails(tmp_path):
    record = small("substrate")
    canvas = guard_ring.generate(record)
    canvas.box("Cont", -record.width - 0.08, 1.07, -record.width + 0.08, 1.23)
    failures = failures_of(canvas, tmp_path)
    assert any("1 contact is not inside the ring's Activ" in failure
               for failure in failures), failures


def test_extra_metal_fails(tmp_path):
    record = small("substrate")
    canvas = guard_ring.generate(record)
    canvas.box("Metal1", 4.0, 0.0, 4.5, 0.5)
    failures = failures_of(canvas, tmp_path)
    assert any("extra piece of Metal1" in failure for failure in failures), failures


def test_missing_label_fails(tmp_path):
    record = small("substrate")
    canvas = Canvas(record.name)
    inner = (0.0, 0.0, record.inner_w, record.inner_h)
    guard_ring.draw_ring(canvas, record.kind, inner, record.width, record.net)
    failures = failures_of(canvas, tmp_path)
    assert any("no port label" in failure for failure in failures), failures


@pytest.mark.parametrize("net, layer, message", [
    ("VSS", "Metal1", "2 port labels on the ring"),
    ("OTHER", "Metal2", "lies over the ring on Metal2.text"),
], ids=["second_ring_label", "label_on_metal2"])
def test_extra_label_on_top_side_fails(net, layer, message, tmp_path):
    record = small("substrate")
    canvas = guard_ring.generate(record)
    top = (0.0, record.inner_h, record.inner_w, record.inner_h + record.width)
    if layer != "Metal1":
        canvas.box(layer, *top)
    canvas.label(net, layer, top)
    failures = failures_of(canvas, tmp_path)
    assert any(message in failure for failure in failures), failures


@pytest.mark.parametrize("kind", KINDS)
def test_no_implant_or_well_fails(kind, tmp_path):
    canvas = guard_ring.generate(small(kind))
    clear(canvas, "pSD")
    clear(canvas, "NWell")
    failures = failures_of(canvas, tmp_path)
    assert any("neither pSD nor NWell" in failure for failure in failures), failures


# ----------------------------------------------------------------------------
# Rings around a device
# ----------------------------------------------------------------------------

GUARDED = {
    "sub_n": dict(kind="substrate", device="n"),
    "nw_p":  dict(kind="nwell", device="p"),
    "sub_p": dict(kind="substrate", device="p"),
    "nw_n":  dict(kind="nwell", device="n"),
}


def guarded(kind, device):
    return GuardRing(name=f"guard_{kind}_{device}", kind=kind, inner_w=12.0, inner_h=9.0,
                     device=device, w=1.0, l=0.5, fingers=3)


@pytest.mark.parametrize("values", GUARDED.values(), ids=GUARDED.keys())
def test_guarded_ring_passes(values, tmp_path):
    assert failures_of(guard_ring.generate(guarded(**values)), tmp_path) == []


@pytest.mark.parametrize("values", GUARDED.values(), ids=GUARDED.keys())
def test_guarded_ring_gap_fails(values, tmp_path):
    record = guarded(**values)
    canvas = guard_ring.generate(record)
    x = record.inner_w
    cut(canvas, (x - 0.1, 4.0, x + record.width + 0.1, 4.005))
    failures = failures_of(canvas, tmp_path)
    assert any("no hole" in failure for failure in failures), failures


def test_guarded_piece_across_ring_fails(tmp_path):
    record = guarded("substrate", "n")
    canvas = guard_ring.generate(record)
    canvas.box("Metal2", 5.0, 3.0, 5.3, record.inner_h + 3.0)
    canvas.box("Metal1", 5.0, record.inner_h + 2.0, 5.3, record.inner_h + 3.0)
    failures = failures_of(canvas, tmp_path)
    assert any("extra piece of Metal1" in failure for failure in failures), failures


def test_guarded_well_side_missing_fails(tmp_path):
    record = guarded("nwell", "n")
    canvas = guard_ring.generate(record)
    shapes = canvas.cell.shapes(canvas.layer("NWell"))
    right = max(shapes.each(), key=lambda shape: shape.dbox.left)
    shapes.erase(right)
    failures = failures_of(canvas, tmp_path)
    assert any("NWell leaves" in failure for failure in failures), failures


# ----------------------------------------------------------------------------
# Inputs that can't be judged
# ----------------------------------------------------------------------------


def test_missing_file_raises(tmp_path):
    with pytest.raises(RingCheckError, match="no such file"):
        check_ring(str(tmp_path / "absent.gds"), "ring_substrate")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(512))
    with pytest.raises(RingCheckError, match="not a readable GDS file"):
        check_ring(str(path), "ring_substrate")


def test_missing_cell_raises(tmp_path):
    path = written(guard_ring.generate(small("substrate")), tmp_path)
    with pytest.raises(RingCheckError, match="no cell named ring_other"):
        check_ring(path, "ring_other")


def test_empty_activ_raises(tmp_path):
    canvas = guard_ring.generate(small("substrate"))
    clear(canvas, "Activ")
    with pytest.raises(RingCheckError, match=r"empty layer Activ \(1/0\)"):
        failures_of(canvas, tmp_path)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------


def test_command_pass(tmp_path, capsys):
    path = written(guard_ring.generate(small("substrate")), tmp_path)
    assert cli.main(["ring-check", path, "ring_substrate"]) == 0
    assert capsys.readouterr().out == "ring-check ring_substrate: pass\n"


def test_command_failure(tmp_path, capsys):
    record = small("substrate")
    canvas = guard_ring.generate(record)
    clear(canvas, "pSD")
    path = written(canvas, tmp_path)
    assert cli.main(["ring-check", path, record.name]) == 1
    assert "neither pSD nor NWell" in capsys.readouterr().out


def test_command_error(tmp_path, capsys):
    assert cli.main(["ring-check", str(tmp_path / "absent.gds"), "ring_substrate"]) == 2
    assert capsys.readouterr().err.startswith("mekal: ")
