# ============================================================================
# generate.py : tables and picture of the rectifier channel's datasheet
# ============================================================================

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
import numpy as np                                         # noqa: E402

from mekal.circuits import rect_channel, rect_latch        # noqa: E402

import datasheet                                           # noqa: E402
from datasheet import (DatasheetError, limit_text, list_table,  # noqa: E402
                       number, plain, split_where)

CELL      = "rect_channel"
SWEEP     = ROOT / "designs" / "rectifier" / "sweep.toml"
CONFIG    = ROOT / "signoff" / "rectifier.toml"
RUN_NAME  = "rectifier"
TARGET    = "channel-datasheet"
GENERATOR = "doc/rect_channel/generate.py"
OUTPUTS   = ("doc/rect_channel.rst", "doc/rect_channel/")
NETLIST   = f"build/spice/{CELL}.spice"

# the run has no layout, so only the spec check must have run
READ_CHECKS = ("spec",)

# states of the quiescent bench, in the order that it prints iq_ua
STATES = {
    "quiescent.iq_ua": ("VP at 0 V", "VP at VRECT - 50 mV", "VP at VRECT + 50 mV"),
}

# run of the sequence bench that the picture shows, and the vectors of its wrdata
SEQUENCE       = "sequence"
PICTURE_CORNER = "tt"
PICTURE_VRECT  = 1.2
WAVES          = "sequence_waves.txt"
VECTORS        = ("vp1", "vrect", "zco1", "zc1", "on1")

# role of every latch device outside the gates, by its instance name
ROLES = {
    "XR1":  "beta multiplier n diode, which sets nb",
    "XR2":  "beta multiplier n device over the resistor, reference_ratio times the "
            "width of XR1",
    "XRR":  "beta multiplier resistor, which sets the reference current",
    "XRP1": "beta multiplier p diode, which sets pb",
    "XRP2": "beta multiplier p mirror, its drain on nb",
    "XSU":  "start-up device, pulls pb down while su is high",
    "XSD":  "start-up sink, pulls su down once the reference runs",
    "XSP":  "start-up pull-up of su by its leakage, gate at VDD",
    "XSC":  "start-up gate capacitor from su to VDD, so su follows a rising VDD",
    "XDN":  "VP-low detector, pulls vpn down once VP is above an NMOS threshold",
    "XDP":  "current source of the detector, a copy of the reference p diode",
    "XTS1": "timer switch of the untimed branch, always on, matched to XTS2",
    "XTS2": "timer switch of the timed branch, on while the switch is on",
    "XTC1": "timer current source into the follower XTB",
    "XTC2": "timer current source into tr",
    "XTB":  "timer follower as a diode, which sets t on the timer resistor",
    "XTA":  "timer follower onto the capacitor, its drain on tr",
    "XTR":  "timer resistor from t to VSS",
    "XTK":  "timer MIM capacitor on c",
    "XTZ1": "reset of c while the switch is off",
    "XTZ2": "reset of tr while the switch is off",
    "XGN1": "driver pull-down of GATE, gate on drv",
    "XGN2": "driver pull-down in series with XGN1, gate on VP",
    "XGP1": "driver pull-up of GATE, gate on drv",
    "XGP2": "driver pull-up of GATE, gate on VP",
}

# Devices of the gate macros are X<gate>N and X<gate>P for an inverter and
# X<gate>N<input> and X<gate>P<input> for a NAND, so their roles are given
# by gate and the gate node is read from the netlist.
GATES = {
    "D1": ("inverter", "first detector inverter (output lowb)"),
    "D2": ("inverter", "second detector inverter (output low)"),
    "T1": ("inverter", "first timer inverter (output trb)"),
    "T2": ("inverter", "second timer inverter (output done)"),
    "C1": ("inverter", "first inverter of CMP (output cmpb)"),
    "C2": ("inverter", "second inverter of CMP (output cmpt)"),
    "E":  ("nand",     "NAND of the end of conduction (output endb)"),
    "A":  ("nand",     "NAND of the armed latch (output arm)"),
    "B":  ("nand",     "NAND of the armed latch (output armb)"),
    "S":  ("nand",     "NAND that sets the switch latch (output setb)"),
    "O":  ("nand",     "NAND of the switch latch (output on)"),
    "F":  ("nand",     "NAND of the switch latch (output onb)"),
    "T":  ("nand",     "NAND of the turned-on latch (output ton)"),
    "U":  ("nand",     "NAND of the turned-on latch (output tonb)"),
    "Q":  ("nand",     "NAND that clears ZC (output clrb)"),
    "Z":  ("nand",     "NAND of the ZC latch (output ZC)"),
    "Y":  ("nand",     "NAND of the ZC latch (output zcb)"),
    "W":  ("nand",     "NAND of the driver (output swn)"),
    "G1": ("inverter", "driver inverter (output drv)"),
}

GATE_DEVICE = re.compile(r"^X([A-Z][0-9]?)([NP])([0-9]*)$")
LENGTH      = re.compile(r"^([0-9.eE+-]+)u$")
SUBCIRCUIT  = re.compile(r"^\.subckt\s+(\S+)", re.I)


# ----------------------------------------------------------------------------
# The signoff run, configuration and record
# ----------------------------------------------------------------------------


def read_run(build):
    return datasheet.read_run(build, RUN_NAME, READ_CHECKS, TARGET, OUTPUTS)


def read_config(path):
    return datasheet.read_config(path, CELL)


def read_record(path):
    return datasheet.read_record(path, CELL)


def judged_netlist(record, report):
    return datasheet.judged_netlist(report, NETLIST, rect_channel.netlist(record), record.name,
                                    TARGET)


# ----------------------------------------------------------------------------
# Places of the values
# ----------------------------------------------------------------------------


def place_of(config, where):
    """Corner and VRECT of a values.csv place, as 'tt vdd=1.2' gives ('tt', 1.2)."""
    corner, condition = split_where(where)
    if corner not in config.corners:
        raise DatasheetError(f"values.csv place {where!r} names no corner of the limits "
                             f"({', '.join(config.corners)})")
    if not condition:
        return corner, config.corners[corner]
    found = re.fullmatch(r"at (\S+) V", condition)
    try:
        return corner, round(float(found.group(1)), 6)
    except (AttributeError, ValueError):
        raise DatasheetError(f"values.csv place {where!r} is not a corner and a "
                             f"supply") from None


def held_places(config, row):
    """(corner, VRECT) of every run that the configuration asks of a row."""
    name = row["name"]
    other = sorted(set(row.get("at", {})) - {"vdd"})
    if other:
        raise DatasheetError(f"the row {name} is held at settings of {', '.join(other)}, "
                             f"which the channel's tables do not show")
    if row.get("samples") or row.get("statistic"):
        raise DatasheetError(f"the row {name} is a statistic of samples, which the "
                             f"channel's tables do not show")
    corners = row.get("corners", list(config.corners))
    unknown = [corner for corner in corners if corner not in config.corners]
    if unknown:
        raise DatasheetError(f"the row {name} names the corners {', '.join(unknown)}, "
                             f"which the limits do not hold")
    supplies = row.get("at", {}).get("vdd")
    if supplies is not None and not isinstance(supplies, list):
        supplies = [supplies]
    places = []
    for corner in corners:
        for vrect in supplies if supplies is not None else [config.corners[corner]]:
            places.append((corner, round(float(vrect), 6)))
    return places


def row_values(config, row, values, places):
    """Values of a row by place, in the order that values.csv gives them."""
    found = {}
    for where, value in values.get(row["name"], []):
        place = place_of(config, where)
        if place not in places:
            raise DatasheetError(f"values.csv holds a value of the row {row['name']} at "
                                 f"{where!r}, where the configuration holds no run of it")
        found.setdefault(place, []).append(value)
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------


def worst_text(row, values, stated):
    """The value of least margin and its place, both as table.md states them."""
    if row.get("min") is None and row.get("max") is None:
        return ""
    where, worst = datasheet.least_margin(row, stated, values)
    corner, condition = split_where(where)
    unit = f" {row['unit']}" if row.get("unit") else ""
    return f", and its worst value is {number(worst)}{unit} ({corner} {condition})"


def row_introduction(origin, row, stated, worst):
    unit = f" {row['unit']}" if row.get("unit") else ""
    about = plain(row.get("about", row["name"]))
    text = f"The {origin} row {row['name']} ({about})"
    if row.get("min") is None and row.get("max") is None:
        text += " is a stretch row without a limit."
    elif row.get("stretch"):
        text += (f" is a stretch row with the limit {limit_text(row)}{unit}, which does not "
                 f"decide the verdict.")
    else:
        text += f" is a binding row with the limit {limit_text(row)}{unit}."
    text += f" The run reports it as {plain(stated['Status'])}{worst}."
    return text


def count_error(name, corner, vrect, count, states):
    text = (f"values.csv holds {count} values of the row {name} at {corner}, {vrect:g} V, "
            f"not {len(states)}")
    if len(states) == 1:
        return text
    return (text + ", so they can't be matched to the bench's states (signoff keeps one of "
            "equal values, and the bench prints none for a state that the switch missed)")


def row_table(config, origin, row, values, summary):
    """A row's values at every corner and VRECT, one column for each printed state."""
    name = row["name"]
    about = row.get("about", name)
    if about not in summary:
        raise DatasheetError(f"spec/table.md has no line for the row {name}")
    stated = summary[about]
    places = held_places(config, row)
    found = row_values(config, row, values, places)
    unmeasured = stated["Status"].startswith("not measured")
    if unmeasured and found:
        raise DatasheetError(f"spec/table.md calls the row {name} not measured, but "
                             f"values.csv holds its values")
    if not unmeasured and not found:
        raise DatasheetError(f"spec/table.md calls the row {name} {stated['Status']}, but "
                             f"values.csv holds none of its values")

    states = STATES.get(row.get("figure", ""), ("",))
    unit = f" ({row['unit']})" if row.get("unit") else ""
    supplies = list(dict.fromkeys(vrect for _, vrect in places))
    corners = list(dict.fromkeys(corner for corner, _ in places))
    header = ["corner"] + [f"VRECT {vrect:g} V" + (f", {state}" if state else "") + unit
                           for vrect in supplies for state in states]

    lines = []
    for corner in corners:
        line = [corner]
        for vrect in supplies:
            here = found.get((corner, vrect), [])
            if (corner, vrect) not in places:
                line += ["not held"] * len(states)
            elif not here:
                line += ["not measured"] * len(states)
            elif len(here) != len(states):
                raise DatasheetError(count_error(name, corner, vrect, len(here), states))
            else:
                line += [number(value) for value in here]
        lines.append(line)

    worst = worst_text(row, values[name], stated) if found else ""
    return row_introduction(origin, row, stated, worst) + "\n\n" + list_table(header, lines)


def figures_text(config, values, summary):
    tables = [row_table(config, origin, row, values, summary)
              for origin, row in config.rows]
    return "\n".join(tables)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Device:
    name: str
    nodes: list
    model: str
    parameters: dict


def read_devices(text, name):
    """Every element of one subcircuit, in netlist order."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = []
    inside = False
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        opened = SUBCIRCUIT.match(line)
        if opened:
            inside = opened.group(1) == name
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            raise DatasheetError(f"the netlist has a line outside {name}: {line!r}")
        if not words[0].startswith("X"):
            raise DatasheetError(f"the netlist has a line that is not an X instance: "
                                 f"{line!r}")
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 3:
            raise DatasheetError(f"the netlist has an element without nodes and a model: "
                                 f"{line!r}")
        parameters = {}
        for word in words[1:]:
            key, equals, value = word.partition("=")
            if equals:
                parameters[key.lower()] = value
        devices.append(Device(words[0], positional[:-1], positional[-1], parameters))
    if not devices:
        raise DatasheetError(f"the netlist holds no device of {name}")
    return devices


def role_of(device):
    if device.name in ROLES:
        return ROLES[device.name]
    found = GATE_DEVICE.match(device.name)
    if found and found.group(1) in GATES:
        kind, text = GATES[found.group(1)]
        if (kind == "nand") == bool(found.group(3)) and len(device.nodes) > 1:
            side = "pull-down" if found.group(2) == "N" else "pull-up"
            return f"{text}, {side} with its gate on {device.nodes[1]}"
    raise DatasheetError(f"the netlist's {device.name} has no role; give it one in ROLES "
                         f"or GATES")


def length_um(device, key):
    text = device.parameters.get(key)
    found = LENGTH.match(text or "")
    if not found:
        raise DatasheetError(f"the netlist gives {device.name} {key}={text}, which is not "
                             f"a length in um")
    return found.group(1)


def devices_table(record, text):
    """Every device of the latch with its model, size and role."""
    devices = read_devices(text, record.name)
    names = {device.name for device in devices}
    gates = {found.group(1) for found in map(GATE_DEVICE.match, names - set(ROLES))
             if found}
    missing = sorted(set(ROLES) - names) + sorted(set(GATES) - gates)
    if missing:
        raise DatasheetError(f"ROLES and GATES name devices that the netlist does not hold: "
                             f"{', '.join(missing)}")

    rows = [[device.name, device.model, length_um(device, "w"), length_um(device, "l"),
             role_of(device)] for device in devices]
    header = ["instance", "model", "W (um)", "L (um)", "role"]
    return list_table(header, rows, widths=[8, 14, 8, 8, 62])


# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

PICTURE_SIZE = (1600, 1100)

# colour and line width in pixels of each layer of the picture
STYLES = {
    "frame":      (0x000000, 1),
    "grid":       (0xd9d9d9, 1),
    "difference": (0x1f4e9c, 2),
    "zco":        (0x9ecae1, 6),
    "zc":         (0xb2182b, 2),
    "switch":     (0x238b45, 2),
    "text":       (0xffffff, 1),
}

# axis of VP - VRECT in mV, which clips VP's swing from 0 V
DIFFERENCE_AXIS  = (-120.0, 60.0)
DIFFERENCE_TICKS = (-120, -90, -60, -30, 0, 30, 60)

LEFT, RIGHT = 200, 1455
PANELS      = ((730, 1000), (430, 700), (130, 400))


def sequence_folder(folder, corner=PICTURE_CORNER, vrect=PICTURE_VRECT):
    """Run folder of the sequence bench at a corner and VRECT, as signoff names it."""
    point = f"{corner} vdd={vrect:g}"
    return folder / "spec" / SEQUENCE / re.sub(r"[^\w.+-]", "_", point)


def read_waves(folder, vrect=PICTURE_VRECT):
    """Time and the vectors of the bench's wrdata line, each as an array."""
    path = folder / WAVES
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; the sequence bench did not reach its "
                             f"wrdata line in this run")
    # signoff writes the bench's cells just before ngspice starts
    cells = folder / "cells.spice"
    if cells.is_file() and path.stat().st_mtime < cells.stat().st_mtime:
        raise DatasheetError(f"{path} is older than {cells}, so it comes from an earlier "
                             f"run; the sequence bench did not reach its wrdata line")

    rows = []
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(VECTORS):
            raise DatasheetError(f"{path}:{line_number}: {len(words)} columns, not "
                                 f"{2 * len(VECTORS)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: the line {line!r} is not a line "
                                 f"of numbers") from None
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds no waveform")

    data = np.array(rows)
    times = data[:, 0::2]
    if np.any(times != times[:, :1]):
        raise DatasheetError(f"{path}: the time columns of its vectors differ")
    if np.any(np.diff(times[:, 0]) < 0) or times[-1, 0] <= times[0, 0]:
        raise DatasheetError(f"{path}: time runs backward or stands still")
    waves = {"time": times[:, 0]}
    waves.update({vector: data[:, 2 * index + 1] for index, vector in enumerate(VECTORS)})
    held = float(np.median(waves["vrect"]))
    if abs(held - vrect) > 1e-3:
        raise DatasheetError(f"{path} holds VRECT = {held:g} V, not {vrect:g} V")
    return waves


def time_ticks(end):
    """Round ticks in us from 0 to the end, at most eight steps."""
    for scale in 10.0 ** np.arange(-3, 7):
        for step in (1, 2, 5):
            if end / (step * scale) <= 8:
                return [index * step * scale for index in range(int(end / (step * scale)) + 1)]
    raise DatasheetError(f"the sequence run lasts {end:g} us, which has no ticks")


def add_text(shapes, string, x, y, size, halign, valign, rotated=False):
    text = db.DText(string, db.DTrans(db.DTrans.R90 if rotated else db.DTrans.R0,
                                      db.DVector(x, y)))
    text.size = size
    text.halign = halign
    text.valign = valign
    shapes.insert(text)


def add_trace(shapes, times, values, start, end, low, high, bottom, top):
    x = LEFT + (times - start) / (end - start) * (RIGHT - LEFT)
    y = bottom + (np.clip(values, low, high) - low) / (high - low) * (top - bottom)
    shapes.insert(db.DPath([db.DPoint(float(a), float(b)) for a, b in zip(x, y)], 0))


def draw(waves, corner=PICTURE_CORNER, vrect=PICTURE_VRECT):
    """Layout of the three panels, one unit a pixel."""
    layout = db.Layout()
    layout.dbu = 0.01
    cell = layout.create_cell("sequence")
    shapes = {name: cell.shapes(layout.layer(index, 0))
              for index, name in enumerate(STYLES, 1)}
    text = shapes["text"]
    centre, middle = db.HAlign.HAlignCenter, db.VAlign.VAlignCenter

    times = waves["time"] * 1e6
    start, end = 0.0, float(times[-1])
    ticks = time_ticks(end)
    spare = 0.1 * vrect
    panels = [
        (("VP - VRECT (mV)", "clipped axis"), DIFFERENCE_AXIS,
         [(tick, f"{tick:g}") for tick in DIFFERENCE_TICKS],
         [("difference", (waves["vp1"] - waves["vrect"]) * 1e3)]),
        (("ZCO and ZC (V)",), (-spare, vrect + spare),
         [(0, "0"), (vrect / 2, f"{vrect / 2:g}"), (vrect, f"{vrect:g}")],
         [("zco", waves["zco1"]), ("zc", waves["zc1"])]),
        (("switch",), (-0.15, 1.15), [(0, "off"), (1, "on")],
         [("switch", waves["on1"])]),
    ]

    # panels, grid and traces
    for (labels, (low, high), levels, traces), (bottom, top) in zip(panels, PANELS):
        shapes["frame"].insert(db.DBox(LEFT, bottom, RIGHT, top))
        for tick in ticks:
            x = LEFT + (tick - start) / (end - start) * (RIGHT - LEFT)
            shapes["grid"].insert(db.DPath([db.DPoint(x, bottom), db.DPoint(x, top)], 0))
        for level, label in levels:
            y = bottom + (level - low) / (high - low) * (top - bottom)
            shapes["grid"].insert(db.DPath([db.DPoint(LEFT, y), db.DPoint(RIGHT, y)], 0))
            add_text(text, label, LEFT - 12, y, 18, db.HAlign.HAlignRight, middle)
        for index, label in enumerate(labels):
            x = 70 + 28 * index - 14 * (len(labels) - 1)
            add_text(text, label, x, (bottom + top) / 2, 20, centre, middle, rotated=True)
        for layer, values in traces:
            add_trace(shapes[layer], times, values, start, end, low, high, bottom, top)

    # legend of the ZCO and ZC panel, right of it
    bottom, top = PANELS[1]
    for index, (layer, label) in enumerate((("zco", "ZCO"), ("zc", "ZC"))):
        y = (bottom + top) / 2 + 20 - 40 * index
        shapes[layer].insert(db.DPath([db.DPoint(RIGHT + 15, y), db.DPoint(RIGHT + 55, y)],
                                      0))
        add_text(text, label, RIGHT + 65, y, 18, db.HAlign.HAlignLeft, middle)

    # time axis and title
    bottom = PANELS[-1][0]
    for tick in ticks:
        x = LEFT + (tick - start) / (end - start) * (RIGHT - LEFT)
        add_text(text, f"{tick:g}", x, bottom - 14, 18, centre, db.VAlign.VAlignTop)
    add_text(text, "time (us)", (LEFT + RIGHT) / 2, 40, 22, centre, middle)
    add_text(text, f"Switching sequence of one channel at {corner}, VRECT = {vrect:g} V",
             (LEFT + RIGHT) / 2, 1055, 28, centre, middle)
    return layout


def render(layout, note):
    """PNG of the drawn layout at a fixed size, with a comment chunk."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "2")
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "true")
    view.set_config("bitmap-oversampling", "2")
    view.show_layout(layout, False)
    view.max_hier()

    # Texts take the text colour, and their layer's frame colour paints only a
    # mark at each origin, so the text layer is white.
    view.clear_layers()
    for index, (colour, width) in enumerate(STYLES.values(), 1):
        node = lay.LayerPropertiesNode()
        node.source = f"{index}/0@1"
        node.frame_color = colour
        node.fill_color = colour
        node.dither_pattern = 1
        node.width = width
        view.insert_layer(view.end_layers(), node)
    view.zoom_box(db.DBox(0, 0, *PICTURE_SIZE))
    data = view.get_pixels_with_options(*PICTURE_SIZE).to_png_data()
    if data[12:16] != b"IHDR":
        raise DatasheetError("KLayout wrote no PNG header for the sequence picture")

    # a tEXt chunk right after IHDR, which ends at byte 33
    text = b"Comment\0" + note.encode("latin-1", errors="replace")
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + \
        struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
    return data[:33] + chunk + data[33:]


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------


def generate(build, waves_folder=None):
    """Every generated file as name: bytes; nothing is written on an error."""
    run = read_run(build)
    config = read_config(CONFIG)
    if SEQUENCE not in config.benches:
        raise DatasheetError(f"{CONFIG} has no bench {SEQUENCE}")
    record = read_record(SWEEP)
    judged_netlist(record, run.report)
    values = datasheet.read_values(run.folder)
    summary = datasheet.read_summary(run.folder)
    folder = waves_folder or sequence_folder(run.folder)
    waves = read_waves(folder)

    files = {}

    def write(name, source, body):
        head = f".. Generated by {GENERATOR} from {source}, {run.stamp()}.\n\n"
        files[f"{name}.rst"] = (head + body).encode()

    spec = f"build/signoff/{RUN_NAME}/spec/values.csv and table.md"
    write("run", f"build/signoff/{RUN_NAME}.out and build/signoff/{RUN_NAME}/report.json",
          datasheet.run_summary(run))
    write("figures", spec, figures_text(config, values, summary))
    write("devices", f"designs/rectifier/sweep.toml and {NETLIST}",
          devices_table(record.latch, rect_latch.netlist(record.latch)))

    source = folder / WAVES
    shown = source.relative_to(build.parent) if source.is_relative_to(build.parent) \
        else source
    files["sequence.png"] = render(draw(waves), f"Generated by {GENERATOR} from {shown}, "
                                                f"{run.stamp()}.")
    return run, files


def main(argv=None):
    return datasheet.command(argv, generate, "doc/rect_channel.rst",
                             ROOT / "doc" / "rect_channel", "channel datasheet")


if __name__ == "__main__":
    sys.exit(main())
