# ============================================================================
# test_datasheet.py : refusals and table sizes of the datasheet generator
# ============================================================================

import importlib.util
import json

import pytest

from conftest import RECORDS, ROOT, refused

GENERATOR = ROOT / "doc" / "primitives" / "generate.py"


def load_generator():
    spec = importlib.util.spec_from_file_location("datasheet_generate", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


generate = load_generator()

# ----------------------------------------------------------------------------
# A run in a scratch build folder
# ----------------------------------------------------------------------------


@pytest.fixture
def build(tmp_path):
    """Saved output and report of a failed run, every record with an area."""
    folder = tmp_path / "build" / "signoff" / "primitives"
    folder.mkdir(parents=True)
    report = {
        "verdict": "FAIL",
        "figures": {f"{record.name}.area_um2": 1.0 for _, record in RECORDS},
        "checks":  {name: {"status": "pass", "items": []} for name in generate.READ_CHECKS},
        "inputs":  {},
    }
    (folder / "report.json").write_text(json.dumps(report))
    (folder.parent / "primitives.out").write_text(
        "signoff 1.6c: primitives (analog, ihp-sg13g2)\nFAIL  spec\nSIGNOFF FAIL primitives\n")
    return tmp_path / "build"


def rows_of(table):
    return sum(1 for line in table.splitlines() if line.startswith("   * - ")) - 1


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------


def test_run_fixture_is_read(build):
    run = generate.read_run(build)
    assert run.verdict == "SIGNOFF FAIL primitives"


def test_refuses_missing_report(build, tmp_path, capsys):
    (build / "signoff" / "primitives" / "report.json").unlink()
    err = refused(generate, build, tmp_path / "out", capsys)
    assert "report.json is missing" in err


@pytest.mark.parametrize("text", [
    "",
    "PASS  lvs          35 of 35 items passed, 12 s\n",
    "SIGNOFF FAIL primitives\nTraceback (most recent call last):\n",
], ids=["empty", "no_verdict", "verdict_not_last"])
def test_refuses_output_without_verdict(build, tmp_path, capsys, text):
    (build / "signoff" / "primitives.out").write_text(text)
    err = refused(generate, build, tmp_path / "out", capsys)
    assert "primitives.out" in err


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("kind", generate.KINDS)
def test_one_row_per_record(kind, build):
    records = [record for found, record in RECORDS if found == kind]
    assert records
    report = generate.read_json(build / "signoff" / "primitives" / "report.json")
    sizes = {record.name: (1.0, 1.0) for record in records}
    assert rows_of(generate.sweep_table(kind, records)) == len(records)
    assert rows_of(generate.area_table(records, report, sizes)) == len(records)


# ----------------------------------------------------------------------------
# Switch points
# ----------------------------------------------------------------------------

CONFIG = generate.Config({}, ["tt", "ss_cold"], {"tt": 27, "ss_cold": -40}, [], [])
POINTS = {
    "switch_drop":        [("tt vdd=1.2", 105.0), ("tt vdd=3.3", 106.0),
                           ("ss_cold vdd=3.3", 130.0), ("ss_cold vdd=1.2", 117.0)],
    "switch_drop_bounds": [("tt temp=125 vdd=3.3", 125.0), ("tt temp=125 vdd=1.2", 116.0),
                           ("tt temp=-40 vdd=1.2", 99.0), ("tt temp=-40 vdd=3.3", 95.0)],
}


def cells(table):
    found = []
    for line in table.splitlines():
        text = line.strip()
        for marker in ("* - ", "- "):
            if text.startswith(marker):
                found.append(text[len(marker):].strip())
                break
    return found


def test_points_by_corner_temperature_and_supply():
    table = generate.points_table(generate.SWITCH_POINTS, CONFIG, POINTS)
    assert rows_of(table) == 4
    found = cells(table)
    header, body = found[:5], found[5:]
    assert header == ["row", "corner", "temperature (C)", "1.2 V", "3.3 V"]

    # each supply's value in its own column, whichever order the run wrote them in
    rows = [body[index:index + 5] for index in range(0, len(body), 5)]
    assert ["switch_drop", "ss_cold", "-40", "117", "130"] in rows
    assert ["switch_drop", "tt", "27", "105", "106"] in rows
    assert ["switch_drop_bounds", "tt", "-40", "99", "95"] in rows
    assert ["switch_drop_bounds", "tt", "125", "116", "125"] in rows


@pytest.mark.parametrize("points, says", [
    ({"switch_drop": POINTS["switch_drop"][:3]}, "no value of the row switch_drop at ss_cold"),
    ({"switch_drop": POINTS["switch_drop"] + [("tt vdd=1.2", 1.0)]}, "twice"),
    ({"switch_drop": [("ff_hot vdd=1.2", 1.0)]}, "corner 'ff_hot'"),
    ({"switch_drop": [("tt vdd=one", 1.0)]}, "not a number"),
    ({"switch_drop": [("tt iin=50n vdd=1.2", 1.0)]}, "is not temp= or vdd="),
    ({"switch_drop": [("tt temp=27", 1.0)]}, "names no supply"),
    ({}, "no value of the row switch_drop"),
], ids=["missing_supply", "twice", "unknown_corner", "garbled_number", "unknown_setting",
        "no_supply", "no_row"])
def test_points_refused(points, says):
    with pytest.raises(generate.DatasheetError) as caught:
        generate.points_table(["switch_drop"], CONFIG, points)
    assert says in str(caught.value)


# ----------------------------------------------------------------------------
# A row with no value
# ----------------------------------------------------------------------------

ROW = {"name": "cap_ratio_unequal", "figure": "caps_unequal.ratio_error_pct", "unit": "%",
       "about": "ratio of the 1:8 array", "cell": "caps_1_8", "min": -0.5, "max": 0.5}


def summary_of(status):
    return {ROW["about"]: {"Row": ROW["about"], "Worst": "", "Where": "", "Status": status}}


def test_unmeasured_row_stands_empty():
    records = [record for kind, record in RECORDS if record.name == "caps_1_8"]
    config = generate.Config({}, ["tt", "ss_cold"], {}, [ROW], [])
    table = generate.spec_table("caps_other", records, config, {},
                                summary_of("not measured"))
    assert cells(table)[-5:] == ["-0.5 to 0.5", "no value", "no value", "none",
                                 "not measured"]


@pytest.mark.parametrize("status", ["met", "missed"])
def test_row_without_values_refused_unless_unmeasured(status):
    records = [record for kind, record in RECORDS if record.name == "caps_1_8"]
    config = generate.Config({}, ["tt", "ss_cold"], {}, [ROW], [])
    with pytest.raises(generate.DatasheetError) as caught:
        generate.spec_table("caps_other", records, config, {}, summary_of(status))
    assert "no value of the row cap_ratio_unequal" in str(caught.value)


# ----------------------------------------------------------------------------
# Extracted wiring of a cap array
# ----------------------------------------------------------------------------

EXTRACTED = ROOT / "tests" / "cases" / "datasheet" / "caps_1_8.spice"


def netlist_folder(tmp_path, text):
    folder = tmp_path / "run"
    (folder / "netlists").mkdir(parents=True)
    (folder / "netlists" / "caps_1_8.spice").write_text(text)
    return folder


def test_extracted_wiring_with_unit_counts(tmp_path):
    table = generate.extracted_table(netlist_folder(tmp_path, EXTRACTED.read_text()), "caps_1_8")
    found = cells(table)
    assert rows_of(table) == 6
    assert found[5:15] == ["Cw0", "BOT", "TOP1", "12.09", "1", "Cw1", "BOT", "TOP2", "96.72", "8"]
    assert "substrate" in found and "untied_substrate" not in found


def test_extracted_wiring_missing_or_garbled_refused(tmp_path):
    with pytest.raises(generate.DatasheetError, match="caps_1_8.spice is missing"):
        generate.extracted_table(tmp_path, "caps_1_8")
    garbled = EXTRACTED.read_text().replace("Cw1 BOT TOP2 9.67237e-14", "Cw1 BOT TOP2 9.67e-14f x")
    with pytest.raises(generate.DatasheetError, match="can't be read"):
        generate.extracted_table(netlist_folder(tmp_path, garbled), "caps_1_8")
