# ============================================================================
# generate.py : tables and layout pictures of the primitives datasheet
# ============================================================================

import dataclasses
import hashlib
import os
import re
import struct
import sys
import zlib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
for folder in (ROOT, ROOT / "doc"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import klayout.db as db                                    # noqa: E402
import klayout.lay as lay                                  # noqa: E402

from mekal import sweep, tech                              # noqa: E402
from mekal.measure import spice                            # noqa: E402
from mekal.primitives import GENERATORS                    # noqa: E402

import datasheet                                           # noqa: E402
from datasheet import (DatasheetError, condition, limit_text, list_table,  # noqa: E402
                       load_toml, margin, number, plain, read_summary, read_values,
                       split_where)

SWEEP     = ROOT / "designs" / "primitives" / "sweep.toml"
CONFIG    = ROOT / "signoff" / "primitives.toml"
RUN_NAME  = "primitives"
GENERATOR = "doc/primitives/generate.py"
OUTPUTS   = ("doc/primitives.rst", "doc/primitives/")
TARGET    = "datasheet"

KINDS = ("diff_pair", "current_mirror", "switch", "cap_array", "guard_ring")

# picture of each primitive: a reference record by its [vars] entry, or a record name
PICTURES = {
    "diff_pair":      "$reference_pair",
    "current_mirror": "$reference_mirror",
    "switch":         "$reference_switch",
    "cap_array":      "$reference_caps",
    "guard_ring":     "ring_sub_pmos",
}
PICTURE_SIZE  = (900, 600)
LAYER_COLOURS = "libs.tech/klayout/tech/sg13g2.lyp"

# binding row of each primitive's reference record
BINDING = {
    "diff_pair":      "pair_offset",
    "current_mirror": "mirror_ratio",
    "switch":         "switch_drop",
    "cap_array":      "cap_ratio",
}

# rows of the switch printed at each corner, temperature and supply
SWITCH_POINTS = ("switch_drop", "switch_drop_bounds")

# checks whose figures and files the datasheet reads
READ_CHECKS = ("drc", "lvs", "pex", "spec")

UNITS = {
    "w": "um", "l": "um", "cas_w": "um", "cas_l": "um", "ring_width": "um",
    "inner_w": "um", "inner_h": "um", "width": "um",
    "current_ma": "mA", "drop_min_mv": "mV", "drop_max_mv": "mV",
}
HIDDEN = ("name", "kit", "sizing")

WIRING    = re.compile(r"^(Cw\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
INSTANCE  = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+cap_cmim\b")
SUBSTRATE = "untied_substrate"


# ----------------------------------------------------------------------------
# The signoff run
# ----------------------------------------------------------------------------


def read_json(path):
    return datasheet.read_json(path, TARGET)


def read_run(build):
    """The saved output and the report of one run, checked against each other."""
    return datasheet.read_run(build, RUN_NAME, READ_CHECKS, TARGET, OUTPUTS)


# ----------------------------------------------------------------------------
# Configuration and records
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Config:
    vars: dict
    corners: list           # corner names, in the limits' order
    temps: dict             # corner name: its temperature in C
    rows: list              # [[spec]] tables
    benches: list           # [[bench]] tables

    def cell(self, name):
        """A cell name, or the [vars] entry that a $name stands for."""
        if name.startswith("$"):
            if name[1:] not in self.vars:
                raise DatasheetError(f"{CONFIG}: [vars] has no entry {name[1:]}")
            return self.vars[name[1:]]
        return name


def read_config(path=CONFIG):
    data = load_toml(path)
    limits = load_toml(ROOT / data["include"]) if "include" in data else {}
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path}: its limits name no corner")
    temps = {corner["name"]: corner.get("temp") for corner in limits["corner"]}
    return Config(data.get("vars", {}), corners, temps, limits.get("spec", []),
                  data.get("bench", []))


def read_records(path=SWEEP):
    """Records of the sweep file, by kind, in file order."""
    try:
        loaded = sweep.load(path)
    except sweep.SweepError as error:
        raise DatasheetError(str(error)) from None
    records = {kind: [record for found, record in loaded if found == kind] for kind in KINDS}
    for kind, chosen in records.items():
        if not chosen:
            raise DatasheetError(f"{path} holds no {kind} record")
    return records


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------


def parameter(value):
    """A record's parameter as the sweep file gives it."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float):
        return f"{value:g}"
    if isinstance(value, tuple) and value and isinstance(value[0], tuple):
        return ", ".join(f"{current:g} at {supply:g} V" for supply, current in value)
    if isinstance(value, tuple):
        return ", ".join(parameter(item) for item in value)
    if value == "":
        return "none"
    return str(value)


# ----------------------------------------------------------------------------
# Tables of the sweep
# ----------------------------------------------------------------------------


def sweep_table(kind, records):
    """Every record of one primitive with its parameters."""
    fields = [field.name for field in dataclasses.fields(records[0]) if field.name not in HIDDEN]
    header = ["record"] + [f"{name} ({UNITS[name]})" if name in UNITS else name
                           for name in fields]
    extra = kind == "cap_array"
    if extra:
        header += ["active units", "with dummy ring"]
    rows = []
    for record in records:
        row = [record.name] + [parameter(getattr(record, name)) for name in fields]
        if "cas_fingers" in fields and record.cas_fingers == 0:
            row[fields.index("cas_fingers") + 1] = "0 (as fingers)"
        if extra:
            count_rows, columns = record.shape()
            row += [f"{count_rows} x {columns}", f"{count_rows + 2} x {columns + 2}"]
        rows.append(row)
    return list_table(header, rows)


def sizing_table(records):
    """Width bounds and the drawn row of every switch record."""
    header = ["record", "least width (um)", "most width (um)", "drawn width (um)",
              "fingers", "finger width (um)", "Metal2 track (um)"]
    rows = []
    for record in records:
        sizing = record.sizing
        rows.append([
            record.name,
            f"{sizing.least_um:.3f} ({sizing.weakest[0]}, {sizing.weakest[1]:g} V)",
            f"{sizing.most_um:.3f} ({sizing.strongest[0]}, {sizing.strongest[1]:g} V)",
            f"{sizing.width:g}", str(sizing.fingers), f"{sizing.finger_w:g}",
            f"{sizing.track_w:g}",
        ])
    return list_table(header, rows)


def area_table(records, report, sizes):
    """Area of every record from the run's CELL.area_um2 figures, with its outline."""
    rows = []
    for record in records:
        key = f"{record.name}.area_um2"
        value = report["figures"].get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DatasheetError(f"report.json has no figure {key}; the sweep and the run "
                                 f"differ, so run make datasheet again")
        width, height = sizes[record.name]
        rows.append([record.name, f"{value:.2f}", f"{width:.2f}", f"{height:.2f}"])
    return list_table(["record", "area (um2)", "width (um)", "height (um)"], rows)


def check_records(records, report):
    """The run judged exactly these records, each with the netlist that it renders now."""
    inputs = report["inputs"]
    judged = {key[len("build/spice/"):-len(".spice")] for key in inputs
              if key.startswith("build/spice/") and key.endswith(".spice")}
    swept = {record.name for chosen in records.values() for record in chosen}
    if judged != swept:
        missing = sorted(swept - judged) or ["none"]
        extra = sorted(judged - swept) or ["none"]
        raise DatasheetError(
            f"the run's cells differ from the sweep (not run: {', '.join(missing)}; not in "
            f"the sweep: {', '.join(extra)}); run make datasheet again")
    for kind, chosen in records.items():
        module = GENERATORS[kind][1]
        for record in chosen:
            digest = hashlib.sha256(module.netlist(record).encode()).hexdigest()
            if digest != inputs[f"build/spice/{record.name}.spice"]:
                raise DatasheetError(f"record {record.name} renders a netlist other than the "
                                     f"one that the run judged; run make datasheet again")


# ----------------------------------------------------------------------------
# Tables of the run
# ----------------------------------------------------------------------------


def run_table(run):
    """Verdict, date and commit of the run, and the status of each check."""
    summary = datasheet.run_summary(run)
    rows = []
    for name, check in run.report["checks"].items():
        if not isinstance(check, dict) or "status" not in check:
            raise DatasheetError(f"report.json: the check {name} has no status")
        failed = [item for item in check.get("items", []) if item.get("status") == "fail"]
        text = "; ".join(f"{item['name']} ({item.get('text', 'no text')})" for item in failed)
        text = plain(text)
        rows.append([name, check["status"], f"{check.get('seconds', 0):.1f}",
                     str(len(check.get("items", []))), text or "none"])
    checks = list_table(["check", "status", "time (s)", "items", "failed items"], rows,
                        widths=[12, 10, 10, 10, 58])
    return summary, checks


def spec_rows(kind, records, config):
    """The specification rows whose cell is a record of this primitive."""
    names = {record.name for record in records}
    return [row for row in config.rows if config.cell(row.get("cell", "")) in names]


def spec_table(kind, records, config, values, summary):
    """Binding and stretch rows of a reference record, worst value per corner."""
    chosen = spec_rows(kind, records, config)
    if kind in BINDING and BINDING[kind] not in [row["name"] for row in chosen]:
        raise DatasheetError(f"the limits hold no row {BINDING[kind]} for a {kind} record")
    rows = []
    for row in chosen:
        name = row["name"]
        points = values.get(name)
        line = [f"{name} ({row['figure']})", config.cell(row["cell"]),
                row.get("unit", "none"), limit_text(row)]
        if not points:
            # only a row that the run's own table calls unmeasured may stand empty
            stated = summary.get(row.get("about", name))
            if stated is None or stated["Status"] != "not measured":
                raise DatasheetError(f"values.csv holds no value of the row {name}")
            rows.append(line + ["no value"] * len(config.corners) + ["none", "not measured"])
            continue
        judged = row.get("min") is not None or row.get("max") is not None
        held = row.get("corners", config.corners)
        for corner in config.corners:
            found = [(where, value) for place, value in points
                     for where in [split_where(place)] if where[0] == corner]
            if corner not in held:
                line.append(f"not held ({', '.join(held)} only)")
                continue
            if not found:
                raise DatasheetError(f"values.csv holds no value of the row {name} at "
                                     f"{corner}")
            if not judged and len(found) > 1:
                raise DatasheetError(f"values.csv holds {len(found)} values of the stretch "
                                     f"row {name} at {corner}, and no limit chooses one")
            (_, where), value = min(found, key=lambda item: margin(row, item[1]))
            line.append(number(value) + (f" ({where})" if where else ""))

        # worst and status as the run's own table gives them
        about = row.get("about", name)
        if about not in summary:
            raise DatasheetError(f"spec/table.md has no line for the row {name}")
        stated = summary[about]
        if judged:
            try:
                worst = float(stated["Worst"])
            except ValueError:
                raise DatasheetError(f"spec/table.md: the worst value of {name} is "
                                     f"{stated['Worst']!r}") from None
            if not any(abs(worst - value) <= 1e-4 * max(abs(value), 1e-12)
                       for _, value in points):
                raise DatasheetError(f"spec/table.md gives {name} a worst value of "
                                     f"{worst:g}, which values.csv does not hold")
            line.append(f"{stated['Worst']} ({condition(stated['Where'])})")
        else:
            line.append("not judged (stretch)")
        line.append(stated["Status"])
        rows.append(line)
    if not rows:
        return None
    header = ["row (figure)", "record", "unit", "limit"] + config.corners + \
        ["worst (where)", "status"]
    return list_table(header, rows)


def place_of(config, where):
    """Corner, temperature and supply of a values.csv place such as 'tt temp=-40 vdd=1.2'."""
    corner, *settings = where.split()
    if corner not in config.corners:
        raise DatasheetError(f"values.csv names the corner {corner!r}, which the limits "
                             f"don't hold")
    found = {}
    for setting in settings:
        key, equals, value = setting.partition("=")
        if not equals or key not in ("temp", "vdd"):
            raise DatasheetError(f"values.csv place {where!r}: {setting!r} is not temp= or "
                                 f"vdd=")
        try:
            found[key] = float(value)
        except ValueError:
            raise DatasheetError(f"values.csv place {where!r}: {value!r} is not a "
                                 f"number") from None
    if "vdd" not in found:
        raise DatasheetError(f"values.csv place {where!r} names no supply")
    return corner, found.get("temp", config.temps[corner]), found["vdd"]


def points_table(names, config, values):
    """Every value of some rows, one line a corner and temperature, one column a supply."""
    lines = {}
    supplies = set()
    for name in names:
        points = values.get(name)
        if not points:
            raise DatasheetError(f"values.csv holds no value of the row {name}")
        for where, value in points:
            corner, temp, vdd = place_of(config, where)
            key = (name, config.corners.index(corner), temp)
            if vdd in lines.setdefault(key, {}):
                raise DatasheetError(f"values.csv holds the row {name} twice at {where!r}")
            lines[key][vdd] = value
            supplies.add(vdd)
    supplies = sorted(supplies)
    rows = []
    for (name, index, temp), by_supply in sorted(lines.items()):
        missing = [f"{vdd:g} V" for vdd in supplies if vdd not in by_supply]
        if missing:
            raise DatasheetError(f"values.csv holds no value of the row {name} at "
                                 f"{config.corners[index]}, {temp:g} C and {', '.join(missing)}")
        rows.append([name, config.corners[index], f"{temp:g}"] +
                    [number(by_supply[vdd]) for vdd in supplies])
    header = ["row", "corner", "temperature (C)"] + [f"{vdd:g} V" for vdd in supplies]
    return list_table(header, rows)


# ----------------------------------------------------------------------------
# Tables of the reference cap array
# ----------------------------------------------------------------------------


def extracted_table(folder, cell):
    """Wiring capacitances of the extracted netlist, with the MIM units between the nets."""
    path = folder / "netlists" / f"{cell}.spice"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; the run's pex check did not finish")
    units = {}
    rows = []
    for line in path.read_text().splitlines():
        found = INSTANCE.match(line)
        if found:
            pair = frozenset((found.group(1), found.group(2)))
            units[pair] = units.get(pair, 0) + 1
            continue
        found = WIRING.match(line)
        if found:
            try:
                farad = float(found.group(4))
            except ValueError:
                raise DatasheetError(f"{path}: {line!r} holds no capacitance") from None
            rows.append((found.group(1), found.group(2), found.group(3), farad))
        elif line.startswith("Cw"):
            raise DatasheetError(f"{path}: the line {line!r} can't be read")
    if not rows:
        raise DatasheetError(f"{path} holds no Cw line")

    def net(name):
        return "substrate" if name == SUBSTRATE else name

    table = []
    for element, first, second, farad in rows:
        count = units.get(frozenset((first, second)), 0)
        table.append([element, net(first), net(second), f"{farad * 1e15:.2f}", str(count)])
    return list_table(["element", "net", "net", "wiring (fF)", "cap_cmim units"], table)


def bench_table(folder, config, cell):
    """c1_ff, c2_ff and the ratio error of the cap bench at every corner."""
    benches = [bench for bench in config.benches if config.cell(bench.get("cell", "")) == cell]
    if len(benches) != 1:
        raise DatasheetError(f"{CONFIG}: {len(benches)} benches drive {cell}, not one")
    bench = benches[0]["name"]
    wanted = ("c1_ff", "c2_ff", "ratio_error_pct")
    rows = []
    for corner in config.corners:
        path = folder / "spec" / bench / corner / "run.log"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing; the {bench} bench did not run at "
                                 f"{corner}")
        try:
            figures = spice.parse_figures(path.read_text(errors="replace"), wanted)
        except spice.MeasureError as error:
            raise DatasheetError(f"{path}: {error}") from None
        rows.append([corner] + [number(figures[name], 6) for name in wanted])
    return list_table(["corner", "c1_ff (fF)", "c2_ff (fF)", "ratio_error_pct (%)"], rows)


# ----------------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------------


def layer_colours():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise DatasheetError(f"PDK_ROOT is not set; it must name the folder that holds "
                             f"{tech.KIT}, whose layer colours the pictures take")
    path = Path(root) / tech.KIT / LAYER_COLOURS
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; the pictures take the kit's layer colours")
    return path


def checked_gds(run, name):
    """The GDS of a record, which must be the file that the run judged."""
    key = f"build/gds/{name}.gds"
    path = run.build / "gds" / f"{name}.gds"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make build")
    if not datasheet.judged(run.report, key, path.read_bytes()):
        raise DatasheetError(f"{path} differs from the file that the run judged; run make "
                             f"datasheet again")
    return path


def picture(path, colours, note):
    """PNG of a GDS at every level of hierarchy, with a comment chunk."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(path), False)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    data = view.get_pixels_with_options(*PICTURE_SIZE).to_png_data()
    if data[12:16] != b"IHDR":
        raise DatasheetError(f"KLayout wrote no PNG header for {path}")

    # a tEXt chunk right after IHDR, which ends at byte 33
    text = b"Comment\0" + note.encode("latin-1", errors="replace")
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + \
        struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
    return data[:33] + chunk + data[33:]


def cell_size(path):
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def figure_text(kind, name, size):
    return (f".. figure:: primitives/{kind}.png\n"
            f"   :width: 100%\n"
            f"   :alt: layout of {name}\n\n"
            f"   Layout of {name} ({size[0]:.2f} um x {size[1]:.2f} um), drawn from "
            f"build/gds/{name}.gds in the kit's layer colours.\n")


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------


def generate(build):
    """Every generated file as name: bytes; nothing is written on an error."""
    run = read_run(build)
    config = read_config()
    records = read_records()
    check_records(records, run.report)
    values = read_values(run.folder)
    summary = read_summary(run.folder)

    files = {}

    def text(name, source, body):
        head = f".. Generated by {GENERATOR} from {source}, {run.stamp()}.\n\n"
        files[f"{name}.rst"] = (head + body).encode()

    report = f"build/signoff/{RUN_NAME}/report.json"
    summary_table, checks = run_table(run)
    text("run", f"build/signoff/{RUN_NAME}.out and {report}", summary_table)
    text("checks", report, checks)

    colours = layer_colours()
    for kind in KINDS:
        chosen = records[kind]
        text(f"{kind}_sweep", "designs/primitives/sweep.toml", sweep_table(kind, chosen))
        sizes = {record.name: cell_size(checked_gds(run, record.name)) for record in chosen}
        text(f"{kind}_area", f"{report} and build/gds/", area_table(chosen, run.report, sizes))
        table = spec_table(kind, chosen, config, values, summary)
        if kind in BINDING:
            text(f"{kind}_spec", f"build/signoff/{RUN_NAME}/spec/values.csv and table.md",
                 table)
        name = config.cell(PICTURES[kind])
        if name not in {record.name for record in chosen}:
            raise DatasheetError(f"the picture's record {name} is not a {kind} record")
        gds = checked_gds(run, name)
        note = f"Generated by {GENERATOR} from build/gds/{name}.gds, {run.stamp()}."
        files[f"{kind}.png"] = picture(gds, colours, note)
        text(f"{kind}_figure", f"build/gds/{name}.gds", figure_text(kind, name, sizes[name]))

    text("switch_sizing", "designs/primitives/sweep.toml and mekal/data/ron_w.toml",
         sizing_table(records["switch"]))
    text("switch_points", f"build/signoff/{RUN_NAME}/spec/values.csv",
         points_table(SWITCH_POINTS, config, values))
    caps = config.cell("$reference_caps")
    text("cap_array_extracted", f"build/signoff/{RUN_NAME}/netlists/{caps}.spice",
         extracted_table(run.folder, caps))
    unequal = config.cell("$reference_caps_unequal")
    text("cap_array_unequal_extracted", f"build/signoff/{RUN_NAME}/netlists/{unequal}.spice",
         extracted_table(run.folder, unequal))
    text("cap_array_bench", f"the run logs under build/signoff/{RUN_NAME}/spec/",
         bench_table(run.folder, config, caps))
    return run, files


def main(argv=None):
    return datasheet.command(argv, generate, "doc/primitives.rst", ROOT / "doc" / "primitives", "datasheet")


if __name__ == "__main__":
    sys.exit(main())
