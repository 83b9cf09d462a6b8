# ============================================================================
# test_datasheet.py : refusals and table sizes of the datasheet generator
# ============================================================================

import importlib.util
import json

import pytest

from conftest import RECORDS, ROOT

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


def refused(build, out, capsys):
    code = generate.main(["--build", str(build), "--out", str(out)])
    _, err = capsys.readouterr()
    assert code == 1
    assert not out.exists()
    return err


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
    err = refused(build, tmp_path / "out", capsys)
    assert "report.json is missing" in err


@pytest.mark.parametrize("text", [
    "",
    "PASS  lvs          35 of 35 items passed, 12 s\n",
    "SIGNOFF FAIL primitives\nTraceback (most recent call last):\n",
], ids=["empty", "no_verdict", "verdict_not_last"])
def test_refuses_output_without_verdict(build, tmp_path, capsys, text):
    (build / "signoff" / "primitives.out").write_text(text)
    err = refused(build, tmp_path / "out", capsys)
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
