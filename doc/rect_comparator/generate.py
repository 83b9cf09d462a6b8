# ============================================================================
# generate.py : tables of the rectifier comparator's datasheet
# ============================================================================

import itertools
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
for folder in (ROOT, ROOT / "doc"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from mekal import tech                                     # noqa: E402
from mekal.circuits import rect_comparator                 # noqa: E402

import datasheet                                           # noqa: E402
from datasheet import (DatasheetError, limit_text, list_table,  # noqa: E402
                       margin, number)

CELL      = "rect_comparator"
SWEEP     = ROOT / "designs" / "rectifier" / "sweep.toml"
CONFIG    = ROOT / "signoff" / "rectifier.toml"
RUN_NAME  = "rectifier"
TARGET    = "comparator-datasheet"
GENERATOR = "doc/rect_comparator/generate.py"
OUTPUTS   = ("doc/rect_comparator.rst", "doc/rect_comparator/")
NETLIST   = f"build/spice/{CELL}.spice"

# the run has no layout, so only the spec check must have run
READ_CHECKS = ("spec",)

# sheet resistance of rhigh, from the kit's typical resistor section
RESISTOR_LIBRARY = "libs.tech/ngspice/models/cornerRES.lib"
RESISTOR_SECTION = "res_typ"
RESISTOR_MODEL   = "rhigh"
SHEET_PARAMETER  = "rsh_rhigh"

# record field and role of every device, by its instance name in the netlist
ROLES = {
    "XR1":       ("reference_n",    "beta multiplier n diode, which sets nb"),
    "XR2":       ("reference_n",    "beta multiplier n device over the resistor, "
                                    "reference_ratio times the width of XR1"),
    "XRR":       ("resistor",       "beta multiplier resistor that sets the reference "
                                    "current"),
    "XRP1":      ("reference_p",    "beta multiplier p diode, which sets pb"),
    "XRP2":      ("reference_p",    "beta multiplier p mirror, its drain on nb"),
    "XSU":       ("startup",        "start-up device, pulls pb down while su is high"),
    "XSD":       ("startup_sink",   "start-up sink, pulls su down once the reference runs"),
    "XSP":       ("startup_pull",   "start-up pull-up of su by its leakage, gate at VDD"),
    "XSC":       ("startup_cap",    "start-up gate capacitor from su to VDD, so su follows "
                                    "a rising VDD"),
    "XBP1":      ("pcas_sink",      "current sink of the p cascode bias"),
    "XBP2":      ("pcas_diode",     "diode that sets pcas, the gate of XC1 and XC2"),
    "XBN1":      ("ncas_source",    "current source of the n cascode bias"),
    "XBN2":      ("ncas_diode",     "diode that sets ncas, the gate of the load cascodes"),
    "XT":        ("tail",           "tail current source of the input pair"),
    "XF1":       ("fold",           "folding current source into f1"),
    "XF2":       ("fold",           "folding current source into f2"),
    "XC1":       ("fold_cascode",   "folding cascode from f1 to nd"),
    "XC2":       ("fold_cascode",   "folding cascode from f2 to n1"),
    "XKA1":      ("keep",           "keep-alive current into nd, so a starved branch leaves "
                                    "nd a DC path"),
    "XKA2":      ("keep",           "keep-alive current into n1, equal to XKA1's"),
    "XKD":       ("clamp",          "diode clamp of n1, in series with XKS"),
    "XKS":       ("clamp_switch",   "clamp switch, on while OUT is high"),
    "XKR":       ("clamp_return",   "lifts kk to VDD while OUT is low, so kk has a DC path"),
    "XS2":       ("stage2",         "second stage, its gate on n1"),
    "XS2P":      ("stage2_source",  "current source of the second stage"),
    "XIN":       ("inverter_n",     "output inverter, n side"),
    "XIP":       ("inverter_p",     "output inverter, p side"),
    "XPAIR.XA":  ("pair",           "input device, gate INP, drain f1"),
    "XPAIR.XB":  ("pair",           "input device, gate INN, drain f2"),
    "XPAIR.XD1": ("pair",           "dummy of the pair, held off"),
    "XPAIR.XD2": ("pair",           "dummy of the pair, held off"),
    "XPAIR.XD3": ("pair",           "dummy of the pair, held off"),
    "XPAIR.XD4": ("pair",           "dummy of the pair, held off"),
    "XLOAD.XM1": ("load",           "load mirror device under XLOAD.XC1"),
    "XLOAD.XM2": ("load",           "load mirror device under XLOAD.XC2"),
    "XLOAD.XC1": ("load_cas",       "load cascode of the input side, drain nd"),
    "XLOAD.XC2": ("load_cas",       "load cascode of the output side, drain n1"),
    "XLOAD.XD1": ("load",           "dummy of the mirror devices, held off"),
    "XLOAD.XD2": ("load",           "dummy of the mirror devices, held off"),
    "XLOAD.XD3": ("load_cas",       "dummy of the cascodes, held off"),
    "XLOAD.XD4": ("load_cas",       "dummy of the cascodes, held off"),
    "XLOAD.XD5": ("load_cas",       "dummy of the cascodes, held off"),
    "XLOAD.XD6": ("load_cas",       "dummy of the cascodes, held off"),
}

# edges of the delay bench, by the name of the vector that it echoes
EDGES = {"rise": "rising edge (us)", "fall": "falling edge (us)"}

MODEL_TYPES = {model: kind for kind, model in tech.MOS_MODELS.items()}
ELEMENT     = re.compile(r"^(X\S+)\s+(.*)$")
SUBCIRCUIT  = re.compile(r"^\.subckt\s+(\S+)", re.I)


# ----------------------------------------------------------------------------
# The signoff run, configuration and record
# ----------------------------------------------------------------------------


def read_run(build):
    return datasheet.read_run(build, RUN_NAME, READ_CHECKS, TARGET, OUTPUTS)


def read_config(path=CONFIG):
    return datasheet.read_config(path)


def read_record(path=SWEEP):
    return datasheet.read_record(path, CELL)


def judged_netlist(record, report):
    return datasheet.judged_netlist(report, NETLIST, rect_comparator.netlist(record), record.name,
                                    TARGET)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Device:
    name: str               # hierarchical instance name, as XPAIR.XA
    subcircuit: str
    model: str
    parameters: dict


def read_subcircuits(text):
    """Element lines of every subcircuit, by its name, as (instance, words)."""
    found = {}
    current = None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        opened = SUBCIRCUIT.match(line)
        if opened:
            current = found.setdefault(opened.group(1), [])
            continue
        if words[0].lower() == ".ends":
            current = None
            continue
        if current is None:
            raise DatasheetError(f"the netlist has a line outside a subcircuit: {line!r}")
        element = ELEMENT.match(line)
        if not element:
            raise DatasheetError(f"the netlist has a line that is not an X instance: "
                                 f"{line!r}")
        current.append((element.group(1), element.group(2).split()))
    return found


def flatten(subcircuits, name, prefix=""):
    """Every device below a subcircuit, in netlist order."""
    if name not in subcircuits:
        raise DatasheetError(f"the netlist holds no subcircuit {name}")
    devices = []
    for instance, words in subcircuits[name]:
        targets = [word for word in words if "=" not in word]
        target = targets[-1] if targets else None
        if target in subcircuits:
            devices += flatten(subcircuits, target, f"{prefix}{instance}.")
            continue
        if target not in MODEL_TYPES and target != RESISTOR_MODEL:
            raise DatasheetError(f"the netlist's {prefix}{instance} is a {target}, which is "
                                 f"neither a known device nor a subcircuit")
        parameters = {}
        for word in words:
            key, equals, value = word.partition("=")
            if equals:
                parameters[key.lower()] = value
        devices.append(Device(prefix + instance, name, target, parameters))
    return devices


def length_um(device, key):
    text = device.parameters.get(key)
    if text is None:
        raise DatasheetError(f"the netlist gives {device.name} no {key}=")
    found = re.fullmatch(r"([0-9.eE+-]+)u", text)
    if not found:
        raise DatasheetError(f"the netlist gives {device.name} {key}={text}, which is not "
                             f"a length in um")
    return float(found.group(1))


def count(device, key, default):
    text = device.parameters.get(key, str(default))
    if not text.isdigit() or int(text) < 1:
        raise DatasheetError(f"the netlist gives {device.name} {key}={text}")
    return int(text)


def record_type(record, field):
    if field in rect_comparator.DEVICES:
        return rect_comparator.DEVICES[field]
    if field == "pair":
        return record.pair.type
    if field in ("load", "load_cas"):
        return record.load.type
    if field == "resistor":
        return RESISTOR_MODEL
    raise DatasheetError(f"ROLES names the record field {field}, which sizes no device")


def check_size(record, device, field, kind, w, l, fingers):
    """Type, L and finger width of a device against the record field that sizes it."""
    if record_type(record, field) != kind:
        raise DatasheetError(f"{device.name} is {kind}, but its record field {field} sizes "
                             f"{record_type(record, field)} devices")
    if abs(record.length(field) - l) > 1e-6:
        raise DatasheetError(f"{device.name} has L = {l:g} um, but {field} gives "
                             f"{record.length(field):g} um")
    times = w / fingers / getattr(record, f"{field}_w")
    if times < 1 - 1e-6 or abs(times - round(times)) > 1e-3:
        raise DatasheetError(f"{device.name} has a finger {w / fingers:g} um wide, which is "
                             f"not a whole multiple of {field}_w")


def read_sheet(path, section=RESISTOR_SECTION, parameter=SHEET_PARAMETER):
    """Sheet resistance in ohm/sq, as a section of the kit's resistor library states it."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; the resistor's value is taken from it")
    inside = False
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib" and words[1] == section:
            inside = True
        elif len(words) >= 1 and words[0].lower() == ".endl" and inside:
            break
        elif inside:
            found = re.match(rf"^\s*\.param\s+{parameter}\s*=\s*([0-9.eE+-]+)\s*$", line)
            if found:
                return float(found.group(1))
    raise DatasheetError(f"{path}: the section {section} states no {parameter}")


def resistor_library():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise DatasheetError(f"PDK_ROOT is not set; it must name the folder that holds "
                             f"{tech.KIT}, whose {RESISTOR_LIBRARY} gives rhigh's sheet "
                             f"resistance")
    return Path(root) / tech.KIT / RESISTOR_LIBRARY


def devices_table(record, text, sheet):
    """Every device of the comparator with its role, type and size."""
    devices = flatten(read_subcircuits(text), record.name)
    unknown = [device.name for device in devices if device.name not in ROLES]
    if unknown:
        raise DatasheetError(f"the netlist holds devices without a role: "
                             f"{', '.join(unknown)}; give each one in ROLES")
    missing = sorted(set(ROLES) - {device.name for device in devices})
    if missing:
        raise DatasheetError(f"ROLES names devices that the netlist does not hold: "
                             f"{', '.join(missing)}")

    rows = []
    for device in devices:
        field, role = ROLES[device.name]
        w = length_um(device, "w")
        l = length_um(device, "l")
        if count(device, "m", 1) != 1:
            raise DatasheetError(f"{device.name} has m={device.parameters['m']}; the table "
                                 f"gives single devices only")
        if device.model == RESISTOR_MODEL:
            kind = RESISTOR_MODEL
            fingers = 1
            squares = l / w
            role += (f", {squares * sheet / 1e6:.4g} Mohm nominal ({squares:g} squares of "
                     f"{sheet:g} ohm/sq, {RESISTOR_SECTION})")
        else:
            kind = MODEL_TYPES[device.model]
            fingers = count(device, "ng", 1)
        check_size(record, device, field, kind, w, l, fingers)
        rows.append([device.name, device.subcircuit, role, kind, f"{w:g}", f"{l:g}",
                     str(fingers) if kind != RESISTOR_MODEL else "none", field])
    header = ["instance", "subcircuit", "role", "type", "W, all fingers (um)", "L (um)",
              "fingers", "record field"]
    return list_table(header, rows, widths=[10, 14, 36, 6, 8, 6, 6, 14])


# ----------------------------------------------------------------------------
# Places of the values
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Place:
    corner: str
    vdd: float
    settings: tuple         # (key, text) of every other setting, sorted
    note: str               # what follows the comma, as '3sigma of 40 samples'

    def text(self):
        words = [self.corner, f"{self.vdd:g} V"] + [f"{key}={value}"
                                                     for key, value in self.settings]
        return ", ".join(words + ([self.note] if self.note else []))


def setting(value):
    return f"{value:g}" if isinstance(value, (int, float)) else str(value)


def place_of(config, where):
    """Corner, supply and further settings of a place such as 'tt tramp=10u vdd=1.2'."""
    head, _, note = where.partition(",")
    words = head.split()
    if not words or words[0] not in config.corners:
        raise DatasheetError(f"values.csv place {where!r} names no corner of the limits "
                             f"({', '.join(config.corners)})")
    corner = words[0]
    vdd = config.corners[corner]
    settings = []
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if not equals or not value:
            raise DatasheetError(f"values.csv place {where!r}: {word!r} is not KEY=VALUE")
        if key == "vdd":
            try:
                vdd = float(value)
            except ValueError:
                raise DatasheetError(f"values.csv place {where!r}: {value!r} is not a "
                                     f"number") from None
        else:
            settings.append((key, value))
    return Place(corner, vdd, tuple(sorted(settings)), note.strip())


def same_setting(first, second):
    try:
        return abs(float(first) - float(second)) <= 1e-9 * max(abs(float(first)), 1.0)
    except ValueError:
        return first == second


def held_supplies(config, row, corner):
    at = row.get("at", {})
    if "vdd" not in at:
        return [config.corners[corner]]
    supplies = at["vdd"] if isinstance(at["vdd"], list) else [at["vdd"]]
    return [float(vdd) for vdd in supplies]


def combinations(row):
    """Each combination of the row's settings other than the supply, as sorted pairs."""
    at = {key: value if isinstance(value, list) else [value]
          for key, value in row.get("at", {}).items() if key != "vdd"}
    keys = sorted(at)
    return [tuple(zip(keys, (setting(value) for value in values)))
            for values in itertools.product(*(at[key] for key in keys))]


def matches(settings, combination):
    return len(settings) == len(combination) and all(
        key == wanted_key and same_setting(value, wanted)
        for (key, value), (wanted_key, wanted) in zip(settings, combination))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------


def cell_rows(config):
    return [(origin, row) for origin, row in config.rows if row.get("cell") == CELL]


def row_values(config, row, values):
    """(place, value line) of every value of a row, each at a place that the row holds."""
    name = row["name"]
    held = row.get("corners", list(config.corners))
    found = []
    for line in values:
        if line.row != name:
            continue
        place = place_of(config, line.where)
        if place.corner not in held:
            raise DatasheetError(f"values.csv:{line.line}: the row {name} is not held at "
                                 f"{place.corner}")
        if not any(abs(place.vdd - vdd) < 1e-9 for vdd in held_supplies(config, row,
                                                                         place.corner)):
            raise DatasheetError(f"values.csv:{line.line}: the row {name} is not held at "
                                 f"{place.vdd:g} V")
        if not any(matches(place.settings, wanted) for wanted in combinations(row)):
            raise DatasheetError(f"values.csv:{line.line}: the row {name} is not held at "
                                 f"{line.where!r}")
        if row.get("unit") and line.unit and line.unit != row["unit"]:
            raise DatasheetError(f"values.csv:{line.line}: the row {name} is in "
                                 f"{row['unit']}, not {line.unit}")
        found.append((place, line))
    return found


def figure_cell(row, found, mixed):
    """The value of a row at one place: its worst, or the spread of a 3 sigma row."""
    name = row["name"]
    judged = row.get("min") is not None or row.get("max") is not None
    where = found[0][0].text()
    if row.get("statistic") == "3sigma":
        if len(found) != 2:
            raise DatasheetError(f"values.csv holds {len(found)} values of the 3 sigma row "
                                 f"{name} at {where}, not two")
        low, high = sorted(line.value for _, line in found)
        text = f"{number(low)} to {number(high)}"
    elif not judged and len(found) > 1:
        raise DatasheetError(f"values.csv holds {len(found)} values of the stretch row "
                             f"{name} at {where}, and no limit chooses one")
    else:
        text = number(min((line.value for _, line in found),
                          key=lambda value: margin(row, value)))
    if mixed:
        text += " (" + " and ".join(sorted({line.netlist for _, line in found})) + ")"
    return text


def worst_cell(config, row, found, stated):
    """The run's own worst value and place, which must be those of least margin."""
    if row.get("min") is None and row.get("max") is None:
        return "not judged (stretch)"
    where, _ = datasheet.least_margin(row, stated, [(line.where, line.value)
                                                    for _, line in found])
    return f"{stated['Worst']} ({place_of(config, where).text()})"


def figures_table(config, values, summary):
    """Every row of the comparator at each corner and supply, with its worst and status."""
    chosen = cell_rows(config)
    if not chosen:
        raise DatasheetError(f"{CONFIG} and its limits hold no row of {CELL}")
    supplies = sorted({vdd for _, row in chosen for corner in config.corners
                       for vdd in held_supplies(config, row, corner)})
    columns = [(corner, vdd) for corner in config.corners for vdd in supplies]

    rows = []
    for origin, row in chosen:
        name = row["name"]
        about = row.get("about", name)
        if about not in summary:
            raise DatasheetError(f"spec/table.md has no line for the row {name}")
        stated = summary[about]
        unmeasured = stated["Status"].startswith("not measured")
        found = row_values(config, row, values)
        if unmeasured and found:
            raise DatasheetError(f"spec/table.md calls the row {name} not measured, but "
                                 f"values.csv holds {len(found)} of its values")
        netlists = sorted({line.netlist or "not named" for _, line in found})
        held = row.get("corners", list(config.corners))

        figure = row["figure"] + (f" ({row['unit']})" if row.get("unit") else "")
        if row.get("statistic") == "3sigma":
            figure += (f", mean - 3 sigma to mean + 3 sigma of {row.get('samples', 'the')} "
                       f"samples")
        kind = f"{origin} {'stretch' if row.get('stretch') else 'binding'}"
        netlist = " and ".join(netlists) if found else "none"
        worst = worst_cell(config, row, found, stated) if found else "none"

        for combination in combinations(row):
            label = name + "".join(f" ({key}={value})" for key, value in combination)
            line = [label, figure, kind, limit_text(row), netlist]
            for corner, vdd in columns:
                if corner not in held or vdd not in held_supplies(config, row, corner):
                    line.append("not held")
                    continue
                here = [(place, value) for place, value in found
                        if place.corner == corner and abs(place.vdd - vdd) < 1e-9
                        and matches(place.settings, combination)]
                if here:
                    line.append(figure_cell(row, here, len(netlists) > 1))
                elif unmeasured:
                    line.append("not measured")
                else:
                    wanted = ", ".join([corner, f"{vdd:g} V"] +
                                       [f"{key}={value}" for key, value in combination])
                    raise DatasheetError(f"values.csv holds no value of the row {name} at "
                                         f"{wanted}")
            rows.append(line + [worst, stated["Status"]])

    header = ["row", "figure (unit)", "kind", "limit", "netlist"] + \
        [f"{corner} {vdd:g} V" for corner, vdd in columns] + ["worst (where)", "status"]
    return list_table(header, rows)


# ----------------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------------


def deck_edges(config, row):
    """Edges of the delay figure, in the order that the bench's deck echoes them."""
    bench, _, figure = row["figure"].partition(".")
    deck = config.benches.get(bench)
    if not deck:
        raise DatasheetError(f"{CONFIG} has no bench {bench}")
    path = ROOT / deck
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    names = re.findall(rf'^\s*echo\s+"{re.escape(figure)}\s*=\s*\$&(\w+)"',
                       path.read_text(errors="replace"), re.M)
    edges = [re.fullmatch(r"delay_(\w+)_us", name) for name in names]
    if not names or not all(edge and edge.group(1) in EDGES for edge in edges):
        raise DatasheetError(f"{path} echoes {figure} from {names or 'no vector'}, not "
                             f"from delay_rise_us and delay_fall_us")
    return [edge.group(1) for edge in edges]


def delays_table(config, values, row, edges):
    """The delay of each edge at each corner and supply, in the order that they were printed."""
    by_place = {}
    for place, line in row_values(config, row, values):
        by_place.setdefault((place.corner, place.vdd), []).append(line)
    rows = []
    for corner in config.corners:
        for vdd in held_supplies(config, row, corner):
            lines = by_place.get((corner, vdd), [])
            if len(lines) != len(edges):
                raise DatasheetError(f"values.csv holds {len(lines)} values of the row "
                                     f"{row['name']} at {corner}, {vdd:g} V, not one for "
                                     f"each of {len(edges)} edges")
            netlists = " and ".join(sorted({line.netlist or "not named" for line in lines}))
            rows.append([corner, f"{vdd:g}"] + [number(line.value) for line in lines] +
                        [netlists])
    header = ["corner", "VDD (V)"] + [EDGES[edge] for edge in edges] + ["netlist"]
    return list_table(header, rows)


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------


def generate(build):
    """Every generated file as name: bytes; nothing is written on an error."""
    run = read_run(build)
    config = read_config()
    record = read_record()
    text = judged_netlist(record, run.report)
    sheet = read_sheet(resistor_library())
    values = datasheet.read_value_lines(run.folder)
    summary = datasheet.read_summary(run.folder)
    delay = [row for _, row in cell_rows(config) if row["name"] == "delay"]
    if len(delay) != 1:
        raise DatasheetError(f"{CONFIG} and its limits hold {len(delay)} delay rows of "
                             f"{CELL}, not one")

    files = {}

    def write(name, source, body):
        head = f".. Generated by {GENERATOR} from {source}, {run.stamp()}.\n\n"
        files[f"{name}.rst"] = (head + body).encode()

    spec = f"build/signoff/{RUN_NAME}/spec/values.csv and table.md"
    write("run", f"build/signoff/{RUN_NAME}.out and build/signoff/{RUN_NAME}/report.json",
          datasheet.run_summary(run))
    write("devices", f"designs/rectifier/sweep.toml, {NETLIST} and the kit's "
          f"cornerRES.lib", devices_table(record, text, sheet))
    write("figures", spec, figures_table(config, values, summary))
    write("delays", spec, delays_table(config, values, delay[0],
                                       deck_edges(config, delay[0])))
    return run, files


def main(argv=None):
    return datasheet.command(argv, generate, "doc/rect_comparator.rst", ROOT / "doc" / "rect_comparator", "comparator datasheet")


if __name__ == "__main__":
    sys.exit(main())
