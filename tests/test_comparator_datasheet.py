# ============================================================================
# test_comparator_datasheet.py : refusals and tables of the comparator datasheet
# ============================================================================

import csv
import hashlib
import importlib.util
import json
import re

import pytest

from conftest import ROOT, refused

GENERATOR = ROOT / "doc" / "rect_comparator" / "generate.py"


def load_generator():
    spec = importlib.util.spec_from_file_location("comparator_generate", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


generate = load_generator()
CONFIG   = generate.read_config()
RECORD   = generate.read_record()
NETLIST  = generate.rect_comparator.netlist(RECORD)
SHEET    = 1360.0

# values of the scratch run: one a place, and these where a row prints more
DEFAULT = 1.0
SEVERAL = {
    "offset": [-2.0, 2.5],
    "delay":  [0.3, 0.7],
}

# ----------------------------------------------------------------------------
# A run in a scratch build folder
# ----------------------------------------------------------------------------


def places(row):
    """Every place that a row is held at, as values.csv writes it."""
    found = []
    for corner in row.get("corners", list(CONFIG.corners)):
        supplies = row.get("at", {}).get("vdd")
        for combination in generate.combinations(row):
            settings = [f"{key}={value}" for key, value in combination]
            for vdd in ([None] if supplies is None else supplies):
                words = [corner] + settings + ([] if vdd is None else [f"vdd={vdd:g}"])
                found.append(" ".join(words))
    return found


def value_lines(overrides=None):
    """values.csv lines of every comparator row, with (row, where) values overridden."""
    overrides = overrides or {}
    lines = []
    for _, row in generate.cell_rows(CONFIG):
        note = f", 3sigma of {row['samples']} samples" if row.get("statistic") else ""
        for where in places(row):
            chosen = overrides.get((row["name"], where),
                                   SEVERAL.get(row["name"], [DEFAULT]))
            lines += [[row["name"], where + note, str(value), row.get("unit", ""),
                       "schematic"] for value in chosen]
    return lines


def write_values(build, lines):
    path = build / "signoff" / "rectifier" / "spec" / "values.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(lines)


def least_margin(lines, row):
    """Value and place of a row's least margin, the first of equal margins."""
    found = [(float(line[2]), line[1]) for line in lines if line[0] == row["name"]]
    return min(found, key=lambda pair: generate.margin(row, pair[0]))


def write_summary(build, status=None, worst=None, where=None, lines=None):
    """table.md of the scratch run; the worst value and place are those of least margin."""
    status = status or {}
    worst = worst or {}
    where = where or {}
    lines = lines or value_lines()
    rows = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
            "|---|---|---|---|---|---|---|---|"]
    for _, row in generate.cell_rows(CONFIG):
        name = row["name"]
        value, place = least_margin(lines, row)
        text = status.get(name, "met on the schematic")
        rows.append(f"| {row.get('about', name)} | limit | {worst.get(name, f'{value:g}')} | "
                    f"unit | {where.get(name, place)} | 0 | 0 | {text} |")
    path = build / "signoff" / "rectifier" / "spec" / "table.md"
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture
def build(tmp_path):
    """Saved output, report and spec tables of a failed rectifier run."""
    folder = tmp_path / "build" / "signoff" / "rectifier"
    (folder / "spec").mkdir(parents=True)
    report = {
        "verdict": "FAIL",
        "version": "test",
        "figures": {},
        "checks":  {"spec": {"status": "fail", "items": []}},
        "inputs":  {generate.NETLIST: hashlib.sha256(NETLIST.encode()).hexdigest()},
    }
    (folder / "report.json").write_text(json.dumps(report))
    write_values(tmp_path / "build", value_lines())
    write_summary(tmp_path / "build")
    (folder.parent / "rectifier.out").write_text(
        "signoff 1.6c: rectifier (analog, ihp-sg13g2)\nFAIL  spec\nSIGNOFF FAIL rectifier\n")
    return tmp_path / "build"


def table_rows(table):
    """Cells of a list-table, one list a row, the header first."""
    rows = []
    for line in table.splitlines():
        text = line.strip()
        if text.startswith("* - "):
            rows.append([text[4:].strip()])
        elif text.startswith("- ") and rows:
            rows[-1].append(text[2:].strip())
    return rows


def body(table):
    return table_rows(table)[1:]


def header(table):
    return table_rows(table)[0]


# ----------------------------------------------------------------------------
# A whole scratch run
# ----------------------------------------------------------------------------


def test_scratch_run_is_written(build, tmp_path, capsys):
    out = tmp_path / "out"
    assert generate.main(["--build", str(build), "--out", str(out)]) == 0
    names = sorted(path.name for path in out.iterdir())
    assert names == ["delays.rst", "devices.rst", "figures.rst", "run.rst"]
    for name in names:
        first = (out / name).read_text().splitlines()[0]
        assert re.match(r"^\.\. Generated by doc/rect_comparator/generate\.py from .*, the "
                        r"signoff run of \d{4}-\d\d-\d\d \d\d:\d\d UTC on commit \S+", first)
    assert "``SIGNOFF FAIL rectifier``" in (out / "run.rst").read_text()


# ----------------------------------------------------------------------------
# Refusals of the run
# ----------------------------------------------------------------------------


def test_refuses_missing_values(build, tmp_path, capsys):
    (build / "signoff" / "rectifier" / "spec" / "values.csv").unlink()
    err = refused(generate, build, tmp_path / "out", capsys)
    assert "values.csv is missing" in err


def test_refuses_missing_table(build, tmp_path, capsys):
    (build / "signoff" / "rectifier" / "spec" / "table.md").unlink()
    err = refused(generate, build, tmp_path / "out", capsys)
    assert "table.md is missing" in err


def test_refuses_garbled_value(build, tmp_path, capsys):
    lines = value_lines()
    lines[3][2] = "0.4e"
    write_values(build, lines)
    err = refused(generate, build, tmp_path / "out", capsys)
    assert "'0.4e' is not a number" in err


@pytest.mark.parametrize("text", [
    "",
    "PASS  lock         3 of 3 items passed, 0 s\n",
    "SIGNOFF FAIL rectifier\nTraceback (most recent call last):\n",
], ids=["empty", "no_verdict", "verdict_not_last"])
def test_refuses_output_without_verdict(build, tmp_path, capsys, text):
    (build / "signoff" / "rectifier.out").write_text(text)
    err = refused(generate, build, tmp_path / "out", capsys)
    assert "rectifier.out" in err


def test_refuses_other_netlist(build, tmp_path, capsys):
    path = build / "signoff" / "rectifier" / "report.json"
    report = json.loads(path.read_text())
    report["inputs"][generate.NETLIST] = hashlib.sha256(b"another netlist").hexdigest()
    path.write_text(json.dumps(report))
    err = refused(generate, build, tmp_path / "out", capsys)
    assert "renders a netlist other than the one that the run judged" in err


def test_refuses_unknown_instance(build, tmp_path, capsys, monkeypatch):
    text = NETLIST.replace(".ends rect_comparator\n",
                           "XNEW x x VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1\n"
                           ".ends rect_comparator\n")
    assert text != NETLIST
    monkeypatch.setattr(generate.rect_comparator, "netlist", lambda record: text)
    path = build / "signoff" / "rectifier" / "report.json"
    report = json.loads(path.read_text())
    report["inputs"][generate.NETLIST] = hashlib.sha256(text.encode()).hexdigest()
    path.write_text(json.dumps(report))
    err = refused(generate, build, tmp_path / "out", capsys)
    assert "devices without a role: XNEW" in err


def test_refuses_missing_kit(build, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    err = refused(generate, build, tmp_path / "out", capsys)
    assert "PDK_ROOT is not set" in err


# ----------------------------------------------------------------------------
# Refusals of a row
# ----------------------------------------------------------------------------

MISSING = {
    "delay_ff_hot":   ("delay", "ff_hot vdd=3.3", "delay at ff_hot, 3.3 V"),
    "startup_1m":     ("startup", "ss_cold tramp=1m vdd=1.2",
                       "startup at ss_cold, 1.2 V, tramp=1m"),
    "gain_tt":        ("gain", "tt", "gain at tt, 3.3 V"),
    "offset_ss_cold": ("offset", "ss_cold vdd=1.2, 3sigma of 40 samples",
                       "offset at ss_cold, 1.2 V"),
}


@pytest.mark.parametrize("case", MISSING)
def test_refuses_row_without_value_at_a_corner(build, tmp_path, capsys, case):
    name, where, says = MISSING[case]
    lines = [line for line in value_lines() if (line[0], line[1]) != (name, where)]
    assert len(lines) < len(value_lines())
    write_values(build, lines)
    err = refused(generate, build, tmp_path / "out", capsys)
    assert f"no value of the row {says}" in err


def test_unmeasured_row_stands_without_values(build, tmp_path, capsys):
    write_values(build, [line for line in value_lines() if line[0] != "noise"])
    write_summary(build, status={"noise": "not measured (stretch)"})
    out = tmp_path / "out"
    assert generate.main(["--build", str(build), "--out", str(out)]) == 0
    rows = body((out / "figures.rst").read_text())
    noise = [row for row in rows if row[0] == "noise"][0]
    assert noise[5:11] == ["not measured"] * 6
    assert noise[-1] == "not measured (stretch)"


def test_refuses_values_of_an_unmeasured_row(build, tmp_path, capsys):
    write_summary(build, status={"noise": "not measured (stretch)"})
    err = refused(generate, build, tmp_path / "out", capsys)
    assert "calls the row noise not measured" in err


@pytest.mark.parametrize("where, says", [
    ("rough vdd=1.2", "names no corner"),
    ("tt vdd=2.5", "not held at 2.5 V"),
    ("tt tramp=5u vdd=1.2", "not held at 'tt tramp=5u vdd=1.2'"),
], ids=["unknown_corner", "unheld_supply", "unheld_setting"])
def test_refuses_value_at_an_unheld_place(build, tmp_path, capsys, where, says):
    write_values(build, value_lines() + [["startup", where, "1.0", "%", "schematic"]])
    err = refused(generate, build, tmp_path / "out", capsys)
    assert says in err


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

DEVICE_LINE = re.compile(r"^X\S+\s.*\s(sg13_hv_nmos|sg13_hv_pmos|rhigh)\s", re.M)


def test_one_row_per_device():
    table = generate.devices_table(RECORD, NETLIST, SHEET)
    rows = body(table)
    assert len(rows) == len(DEVICE_LINE.findall(NETLIST))
    names = [row[0] for row in rows]
    assert len(set(names)) == len(names)
    assert set(names) == set(generate.ROLES)
    by_name = {row[0]: row for row in rows}
    assert by_name["XPAIR.XA"][1] == "rect_comparator_pair"
    assert by_name["XLOAD.XC1"][1] == "rect_comparator_load"
    assert by_name["XC1"][1] == "rect_comparator"
    assert by_name["XPAIR.XA"][3:7] == ["n", "24", "6", "4"]
    assert by_name["XIP"][3] == "p"


def test_resistor_value_from_the_typical_section(tmp_path):
    path = tmp_path / "cornerRES.lib"
    path.write_text(".LIB res_bcs\n  .param rsh_rhigh = 900\n.ENDL res_bcs\n"
                    ".LIB res_typ\n  .param rsh_rppd  = 260.0\n  .param rsh_rhigh = 1000\n"
                    ".ENDL res_typ\n.LIB res_wcs\n  .param rsh_rhigh = 1100\n.ENDL res_wcs\n")
    sheet = generate.read_sheet(path)
    assert sheet == 1000
    rows = body(generate.devices_table(RECORD, NETLIST, sheet))
    resistor = [row for row in rows if row[0] == "XRR"][0]
    squares = RECORD.resistor_l / RECORD.resistor_w
    assert f"{squares * 1000 / 1e6:.4g} Mohm nominal" in resistor[2]
    assert resistor[3:6] == ["rhigh", f"{RECORD.resistor_w:g}", f"{RECORD.resistor_l:g}"]


def test_sheet_resistance_of_the_kit():
    assert generate.read_sheet(generate.resistor_library()) == SHEET


@pytest.mark.parametrize("text", [
    ".LIB res_typ\n  .param rsh_rppd = 260.0\n.ENDL res_typ\n.LIB res_wcs\n"
    "  .param rsh_rhigh = 1700\n.ENDL res_wcs\n",
    ".LIB res_wcs\n  .param rsh_rhigh = 1700\n.ENDL res_wcs\n",
], ids=["section_without_rhigh", "no_typical_section"])
def test_refuses_library_without_typical_sheet(tmp_path, text):
    path = tmp_path / "cornerRES.lib"
    path.write_text(text)
    with pytest.raises(generate.DatasheetError, match="res_typ states no rsh_rhigh"):
        generate.read_sheet(path)


def test_refuses_role_without_device():
    line = re.search(r"^XS2P .*\n", NETLIST, re.M).group(0)
    with pytest.raises(generate.DatasheetError, match="does not hold: XS2P"):
        generate.devices_table(RECORD, NETLIST.replace(line, ""), SHEET)


@pytest.mark.parametrize("old, new, says", [
    (r"^(XT .* )l=6u", r"\1l=7u", "XT has L = 7 um, but tail gives 6 um"),
    (r"^(XIP .* )sg13_hv_pmos", r"\1sg13_hv_nmos", "XIP is n, but its record field"),
    (r"^(XT .* )w=40u", r"\1w=41u", "XT has a finger 41 um wide"),
    (r"^(XT .* )sg13_hv_nmos", r"\1sg13_lv_nmos", "XT is a sg13_lv_nmos"),
    (r"^(XT .* )m=1", r"\1m=2", "XT has m=2"),
], ids=["length", "type", "width", "model", "multiplier"])
def test_refuses_device_unlike_its_record(old, new, says):
    text, changes = re.subn(old, new, NETLIST, flags=re.M)
    assert changes == 1
    with pytest.raises(generate.DatasheetError, match=re.escape(says)):
        generate.devices_table(RECORD, text, SHEET)


# ----------------------------------------------------------------------------
# Figures and delays
# ----------------------------------------------------------------------------

COLUMNS = 6


def figures(lines, worst=None):
    """The figures table of some values.csv lines, with table.md's worst values given."""
    worst = worst or {}
    values = []
    for number, line in enumerate(lines, 2):
        values.append(generate.datasheet.Value(line[0], line[1], float(line[2]), line[3],
                                               line[4], number))
    summary = {}
    for _, row in generate.cell_rows(CONFIG):
        least, place = least_margin(lines, row)
        summary[row.get("about", row["name"])] = {
            "Row": row.get("about"), "Worst": worst.get(row["name"], f"{least:g}"),
            "Where": place, "Status": "met on the schematic"}
    return generate.figures_table(CONFIG, values, summary), values


def test_value_cells_of_each_row():
    table, _ = figures(value_lines())
    rows = body(table)
    chosen = generate.cell_rows(CONFIG)
    lines = sum(len(generate.combinations(row)) for _, row in chosen)
    assert len(rows) == lines
    names = [f"{corner} {vdd} V" for corner in CONFIG.corners for vdd in ("1.2", "3.3")]
    assert header(table)[5:5 + COLUMNS] == names
    for row in rows:
        assert len(row) == 5 + COLUMNS + 2
    startup = [row[0] for row in rows if row[0].startswith("startup")]
    assert startup == ["startup (tramp=10u)", "startup (tramp=1m)"]


def test_row_at_the_corner_supply_only():
    rows = body(figures(value_lines())[0])
    gain = [row for row in rows if row[0] == "gain"][0]
    assert gain[5:11] == ["not held", "1", "not held", "1", "not held", "1"]
    assert gain[4] == "schematic"
    assert gain[-2] == "not judged (stretch)"


def test_offset_prints_its_three_sigma_spread():
    rows = body(figures(value_lines())[0])
    offset = [row for row in rows if row[0] == "offset"][0]
    assert offset[5:11] == ["-2 to 2.5"] * COLUMNS
    assert offset[2] == "locked binding"


def test_worst_edge_in_both_orders():
    lines = value_lines({("delay", "tt vdd=1.2"): [0.3, 0.7],
                         ("delay", "tt vdd=3.3"): [0.7, 0.3],
                         ("delay", "ss_cold vdd=1.2"): [0.9, 0.2],
                         ("delay", "ss_cold vdd=3.3"): [0.2, 0.9]})
    table, values = figures(lines, worst={"delay": "0.9"})
    delay = [row for row in body(table) if row[0] == "delay"][0]
    assert delay[5:11] == ["0.7", "0.7", "0.9", "0.9", "0.7", "0.7"]
    assert delay[-2] == "0.9 (ss_cold, 1.2 V)"

    row = [row for _, row in generate.cell_rows(CONFIG) if row["name"] == "delay"][0]
    rows = body(generate.delays_table(CONFIG, values, row, ["rise", "fall"]))
    assert rows[:4] == [["tt", "1.2", "0.3", "0.7", "schematic"],
                        ["tt", "3.3", "0.7", "0.3", "schematic"],
                        ["ss_cold", "1.2", "0.9", "0.2", "schematic"],
                        ["ss_cold", "3.3", "0.2", "0.9", "schematic"]]
    assert len(rows) == 6


@pytest.mark.parametrize("first, last", [(1.3, -1.2), (-1.2, 1.3)],
                         ids=["worst_first", "worst_last"])
def test_worst_of_two_limits_in_both_orders(first, last):
    # offset_systematic is held between -1.5 and 1.5, so 1.3 has the least margin
    lines = value_lines({("offset_systematic", "tt vdd=1.2"): [first],
                         ("offset_systematic", "ff_hot vdd=3.3"): [last]})
    table, _ = figures(lines, worst={"offset_systematic": "1.3"})
    row = [row for row in body(table) if row[0] == "offset_systematic"][0]
    assert row[-2] == ("1.3 (tt, 1.2 V)" if first == 1.3 else "1.3 (ff_hot, 3.3 V)")
    assert row[5] == f"{first:g}" and row[10] == f"{last:g}"


def test_refuses_a_worst_that_the_values_do_not_give():
    lines = value_lines({("delay", "tt vdd=1.2"): [0.3, 0.7]})
    with pytest.raises(generate.DatasheetError, match="worst value of 0.3"):
        figures(lines, worst={"delay": "0.3"})


def test_refuses_a_worst_place_that_the_values_do_not_give(build, tmp_path, capsys):
    lines = value_lines({("delay", "ss_cold vdd=3.3"): [0.9, 0.2]})
    write_values(build, lines)
    write_summary(build, lines=lines, where={"delay": "tt vdd=1.2"})
    err = refused(generate, build, tmp_path / "out", capsys)
    assert ("places the worst value of delay at 'tt vdd=1.2', but the value of least "
            "margin in values.csv is at 'ss_cold vdd=3.3'") in err


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_worst_place_is_printed_in_both_orders(build, tmp_path, order):
    # offset_systematic is held between -1.5 and 1.5, so -1.3 is nearer a limit than 1.2
    worst = ["offset_systematic", "ff_hot vdd=3.3", "-1.3", "mV", "schematic"]
    other = ["offset_systematic", "tt vdd=1.2", "1.2", "mV", "schematic"]
    lines = [line for line in value_lines() if line[:2] not in (worst[:2], other[:2])]
    lines += [worst, other] if order == "worst_first" else [other, worst]
    write_values(build, lines)
    write_summary(build, lines=lines)

    out = tmp_path / "out"
    assert generate.main(["--build", str(build), "--out", str(out)]) == 0
    rows = body((out / "figures.rst").read_text())
    row = [row for row in rows if row[0] == "offset_systematic"][0]
    assert row[-2] == "-1.3 (ff_hot, 3.3 V)"


def test_refuses_two_values_of_a_stretch_row():
    lines = value_lines({("gain", "tt"): [1.0, 2.0]})
    with pytest.raises(generate.DatasheetError, match="2 values of the stretch row gain"):
        figures(lines)


def test_refuses_a_third_edge():
    lines = value_lines({("delay", "ff_hot vdd=1.2"): [0.3, 0.4, 0.5]})
    _, values = figures(lines)
    row = [row for _, row in generate.cell_rows(CONFIG) if row["name"] == "delay"][0]
    with pytest.raises(generate.DatasheetError, match="3 values of the row delay"):
        generate.delays_table(CONFIG, values, row, ["rise", "fall"])


def test_edges_in_the_order_that_the_deck_echoes_them():
    row = [row for _, row in generate.cell_rows(CONFIG) if row["name"] == "delay"][0]
    assert generate.deck_edges(CONFIG, row) == ["rise", "fall"]


def test_layout_values_are_named():
    lines = value_lines()
    for line in lines:
        if line[0] == "ugf" and line[1] == "ff_hot":
            line[4] = "layout"
    rows = body(figures(lines)[0])
    ugf = [row for row in rows if row[0] == "ugf"][0]
    assert ugf[4] == "layout and schematic"
    assert ugf[10] == "1 (layout)"
    assert ugf[6] == "1 (schematic)"
