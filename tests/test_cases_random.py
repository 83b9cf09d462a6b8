# ============================================================================
# test_cases_random.py : random records drawn or refused as their comments say
# ============================================================================

import re
import tomllib

import klayout.db as db
import pytest

from mekal import cli, sweep

from conftest import CASES

RANDOM  = CASES / "random"
RECORDS = RANDOM / "records.toml"
CONFIG  = RANDOM / "signoff.toml"
EXPECT  = re.compile(r"^# expect: (?:draws|refused, ([a-z_]+))$")
NAME    = re.compile(r'^name = "([^"]+)"$')

# ----------------------------------------------------------------------------
# Records and their comments
# ----------------------------------------------------------------------------


def expectations():
    """(name, parameter) of every record in file order, no parameter for a drawn one."""
    lines = RECORDS.read_text().splitlines()
    found = []
    for index, line in enumerate(lines):
        if not line.startswith("[["):
            continue
        match = EXPECT.match(lines[index - 1])
        assert match, f"{RECORDS}:{index + 1}: no expect comment above {line}"
        name = NAME.match(lines[index + 1])
        assert name, f"{RECORDS}:{index + 2}: the record's name must follow its table"
        found.append((name.group(1), match.group(1)))
    return found


EXPECTED = expectations()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Folder of the written views and the refused records' messages by name."""
    out = tmp_path_factory.mktemp("cases")
    refused = []
    cli.build(str(RECORDS), str(out), refused)
    return out, dict(refused)


def first_clause(message):
    """Parameters that a record check's message names ahead of its first colon."""
    return [name.strip() for name in message.split(":", 1)[0].split(",")]


# ----------------------------------------------------------------------------
# Outcome of each record
# ----------------------------------------------------------------------------


def test_every_record_has_its_comment():
    tables = tomllib.loads(RECORDS.read_text())
    names = [entry["name"] for entries in tables.values() for entry in entries]
    assert sorted(names) == sorted(name for name, _ in EXPECTED)
    assert len(EXPECTED) == 17


@pytest.mark.parametrize("name, parameter", EXPECTED, ids=[name for name, _ in EXPECTED])
def test_record_outcome(built, name, parameter):
    out, refused = built
    gds = out / "gds" / f"{name}.gds"
    if parameter is None:
        assert name not in refused, refused.get(name)
        layout = db.Layout()
        layout.read(str(gds))
        assert [cell.name for cell in layout.top_cells()] == [name]
        assert (out / "spice" / f"{name}.spice").is_file()
    else:
        assert name in refused, f"{name} was drawn, but its comment says it is refused"
        assert parameter in first_clause(refused[name]), refused[name]
        assert not gds.exists()


def test_nothing_else_refused(built):
    _, refused = built
    assert set(refused) == {name for name, parameter in EXPECTED if parameter}


def test_whole_build_stops_on_a_refused_record(tmp_path, capsys):
    # without --keep-going the first refused record stops the build
    out = tmp_path / "out"
    code = cli.main(["build", str(RECORDS), "--out", str(out)])
    _, err = capsys.readouterr()
    refused = [name for name, parameter in EXPECTED if parameter]
    assert code == 1
    assert refused[0] in err
    assert not out.exists()


def test_keep_going_names_each_refused_record(tmp_path, capsys):
    code = cli.main(["build", str(RECORDS), "--out", str(tmp_path), "--keep-going"])
    out, _ = capsys.readouterr()
    assert code == 0
    for name, parameter in EXPECTED:
        if parameter:
            assert f"mekal: refused record {name}: {parameter}" in out, out
    drawn = sum(1 for _, parameter in EXPECTED if parameter is None)
    assert f"wrote {drawn} cells" in out


# ----------------------------------------------------------------------------
# Sign-off configuration of the cases
# ----------------------------------------------------------------------------


def test_signoff_lists_every_drawn_record():
    library = tomllib.loads(CONFIG.read_text())["library"]
    assert library["cells"] == [name for name, parameter in EXPECTED if parameter is None]
    assert library["layout"] == "build/cases/gds/{cell}.gds"
    assert library["schematic"] == "build/cases/spice/{cell}.spice"


def test_signoff_names_each_refused_record(built):
    _, refused = built
    text = CONFIG.read_text()
    comment = " ".join(word for line in text.splitlines() if line.startswith("#")
                       for word in line.lstrip("#").split())
    for name, message in refused.items():
        assert " ".join(f"{name} {message}".split()) in comment, name


def test_signoff_has_no_benches_and_no_locked_file():
    config = tomllib.loads(CONFIG.read_text())
    assert "include" not in config and "bench" not in config
    assert config["kind"] == "analog" and config["kit"] == "ihp-sg13g2"
    limits = tomllib.loads((CASES.parent.parent / "signoff" /
                            "primitives.limits.toml").read_text())
    assert config["corner"] == limits["corner"]


def test_records_load_as_a_sweep():
    # every record passes the loader's structure checks
    refused = []
    records = sweep.load(str(RECORDS), refused)
    assert len(records) + len(refused) == len(EXPECTED)
