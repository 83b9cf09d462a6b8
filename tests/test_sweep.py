# ============================================================================
# test_sweep.py : sweep files, the build and the sign-off cell list
# ============================================================================

import os
import tomllib

import klayout.db as db
import pytest

from mekal import cli, sweep
from mekal.primitives import GENERATORS, guard_ring
from mekal.tech import RuleError

from conftest import CASES, RECORDS, ROOT, SWEEP

SIGNOFF = ROOT / "signoff" / "primitives.toml"

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------


def run(capsys, *argv):
    code = cli.main([str(a) for a in argv])
    out, err = capsys.readouterr()
    return code, out, err


def case(name):
    path = CASES / name
    assert path.is_file(), path
    return path


def span(path, marker):
    """First and last line of the record holding the line with marker."""
    lines = path.read_text().splitlines()
    at = next(i for i, line in enumerate(lines) if marker in line)
    start = max(i for i in range(at + 1) if lines[i].lstrip().startswith("["))
    following = [i for i in range(at + 1, len(lines)) if lines[i].lstrip().startswith("[")]
    end = following[0] if following else len(lines)
    while not lines[end - 1].strip():
        end -= 1
    return start + 1, end


def reported_line(message, path):
    marker = f"{path}:"
    assert marker in message, message
    return int(message.split(marker, 1)[1].split(":", 1)[0])


def snapshot(folder):
    found = {}
    for base, _, names in os.walk(folder):
        for name in names:
            full = os.path.join(base, name)
            with open(full, "rb") as stream:
                found[os.path.relpath(full, folder)] = stream.read()
    return found


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------


def test_build_small(tmp_path, capsys):
    path = case("build_small.toml")
    code, _, err = run(capsys, "build", path, "--out", tmp_path)
    assert code == 0, err
    records = sweep.load(path)
    assert len(records) == 2
    expected = set()
    for kind, record in records:
        gds = tmp_path / "gds" / f"{record.name}.gds"
        spice = tmp_path / "spice" / f"{record.name}.spice"
        expected |= {f"gds/{record.name}.gds", f"spice/{record.name}.spice"}
        layout = db.Layout()
        layout.read(str(gds))
        assert [c.name for c in layout.top_cells()] == [record.name]
        assert spice.read_text() == GENERATORS[kind][1].netlist(record)
    assert set(snapshot(tmp_path)) == expected


def test_build_release_sweep_where_signoff_looks(tmp_path, capsys):
    code, _, err = run(capsys, "build", SWEEP, "--out", tmp_path / "build")
    assert code == 0, err
    library = tomllib.loads(SIGNOFF.read_text())["library"]
    for cell in library["cells"]:
        for view in ("layout", "schematic"):
            assert (tmp_path / library[view].format(cell=cell)).is_file(), (cell, view)


def test_sweep_holds_every_generator():
    assert {kind for kind, _ in RECORDS} == set(GENERATORS)


# ----------------------------------------------------------------------------
# Bad sweep files
# ----------------------------------------------------------------------------


def refused(capsys, path, tmp_path):
    """Standard error of a build that must fail and write nothing."""
    out = tmp_path / "out"
    code, _, err = run(capsys, "build", path, "--out", out)
    assert code == 1, err
    assert not out.exists() or not any(out.iterdir())
    return err


def test_missing_file(tmp_path, capsys):
    path = tmp_path / "absent.toml"
    out = tmp_path / "out"
    code, _, err = run(capsys, "build", path, "--out", out)
    assert code == 1
    assert str(path) in err
    assert not out.exists()


def test_garbled_file(tmp_path, capsys):
    path = case("garbled.toml")
    err = refused(capsys, path, tmp_path)
    assert f"{path}:7:" in err, err


def test_empty_file(tmp_path, capsys):
    path = case("empty.toml")
    err = refused(capsys, path, tmp_path)
    assert str(path) in err


def test_unknown_generator(tmp_path, capsys):
    path = case("unknown_generator.toml")
    err = refused(capsys, path, tmp_path)
    assert "level_shifter" in err
    first, last = span(path, "[[level_shifter]]")
    assert first <= reported_line(err, path) <= last, err


def test_unknown_parameter(tmp_path, capsys):
    path = case("unknown_parameter.toml")
    err = refused(capsys, path, tmp_path)
    assert "finger" in err and "case_pair" in err
    first, last = span(path, "finger  =")
    assert first <= reported_line(err, path) <= last, err


def test_duplicate_name(tmp_path, capsys):
    path = case("duplicate_name.toml")
    err = refused(capsys, path, tmp_path)
    assert "case_twice" in err
    line = reported_line(err, path)
    records = [span(path, 'kind    = "substrate"'), span(path, 'kind    = "nwell"')]
    assert any(first <= line <= last for first, last in records), err


@pytest.mark.parametrize("name, parameter", [("float_fingers.toml", "fingers"),
                                             ("float_dummies.toml", "dummies")])
def test_float_count(tmp_path, capsys, name, parameter):
    path = case(name)
    err = refused(capsys, path, tmp_path)
    assert str(path) in err and parameter in err, err


# ----------------------------------------------------------------------------
# A record that breaks a rule stops the whole build
# ----------------------------------------------------------------------------


def test_rule_broken_message(tmp_path, capsys):
    path = case("rule_broken.toml")
    err = refused(capsys, path, tmp_path)
    assert "case_short_l" in err
    assert "l: 0.445" in err and "Gat.a3" in err, err
    first, last = span(path, '"case_short_l"')
    assert first <= reported_line(err, path) <= last, err


def test_rule_broken_keeps_earlier_views(tmp_path, capsys):
    out = tmp_path / "out"
    (out / "gds").mkdir(parents=True)
    (out / "spice").mkdir()
    (out / "gds" / "case_good_before.gds").write_bytes(b"earlier layout")
    (out / "spice" / "case_good_before.spice").write_bytes(b"* earlier deck\n")
    before = snapshot(out)
    code, _, _ = run(capsys, "build", case("rule_broken.toml"), "--out", out)
    assert code == 1
    assert snapshot(out) == before


def test_draw_failure_writes_nothing(tmp_path, capsys, monkeypatch):
    def refuse(record):
        raise RuleError("inner_w: refused while drawing")

    monkeypatch.setattr(guard_ring, "generate", refuse)
    out = tmp_path / "out"
    code, _, err = run(capsys, "build", case("build_small.toml"), "--out", out)
    assert code == 1
    assert "case_ring_sub" in err and "inner_w" in err
    assert not out.exists() or not any(out.iterdir())


# ----------------------------------------------------------------------------
# A build that keeps going past refused records
# ----------------------------------------------------------------------------


def test_keep_going_writes_the_other_records(tmp_path, capsys):
    out = tmp_path / "out"
    code, printed, err = run(capsys, "build", case("rule_broken.toml"), "--out", out,
                             "--keep-going")
    assert code == 0, err
    assert "mekal: refused record case_short_l: l: 0.445" in printed, printed
    assert set(snapshot(out)) == {f"{view}/case_good_{when}.{view}"
                                  for view in ("gds", "spice") for when in ("before", "after")}


def test_keep_going_names_a_draw_failure(tmp_path, capsys, monkeypatch):
    def refuse(record):
        raise RuleError("inner_w: refused while drawing")

    monkeypatch.setattr(guard_ring, "generate", refuse)
    out = tmp_path / "out"
    code, printed, _ = run(capsys, "build", case("build_small.toml"), "--out", out,
                           "--keep-going")
    assert code == 0
    assert "refused record case_ring_sub: inner_w: refused while drawing" in printed
    assert set(snapshot(out)) == {"gds/case_pair_n.gds", "spice/case_pair_n.spice"}


@pytest.mark.parametrize("name", ["garbled.toml", "unknown_parameter.toml",
                                  "duplicate_name.toml"])
def test_keep_going_stops_on_a_bad_file(tmp_path, capsys, name):
    out = tmp_path / "out"
    code, _, err = run(capsys, "build", case(name), "--out", out, "--keep-going")
    assert code == 1
    assert str(case(name)) in err
    assert not out.exists() or not any(out.iterdir())


# ----------------------------------------------------------------------------
# Sign-off cell list
# ----------------------------------------------------------------------------


def test_list_matches_signoff(capsys):
    code, out, err = run(capsys, "list", SWEEP)
    assert code == 0, err
    cells = tomllib.loads(SIGNOFF.read_text())["library"]["cells"]
    assert out.split() == cells
