# ============================================================================
# crossings.py : report of the comparator at the corner crossings
# ============================================================================

import argparse
import csv
import datetime
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

DOC = Path(__file__).resolve().parents[1]
if str(DOC) not in sys.path:
    sys.path.insert(0, str(DOC))

from datasheet import DatasheetError, list_table, plain       # noqa: E402

ROOT      = Path(__file__).resolve().parents[2]
CONFIG    = "designs/rectifier/crossings.toml"
LIMITS    = "signoff/rectifier.limits.toml"
RUN_NAME  = "crossings"
GENERATOR = "doc/rect_comparator/crossings.py"
OUTPUT    = "doc/rect_comparator/crossings.rst"

# rows of the configuration, each a column of the table
DELAY   = "delay"
OFFSET  = "offset_systematic"
IQ_LOW  = "iq_low"
IQ_HIGH = "iq_high"
ROWS    = (DELAY, OFFSET, IQ_LOW, IQ_HIGH)

# header lines that make crossings writes around the signoff output
HEADER  = ("command", "commit", "started", "ended")
STAMP   = "%Y-%m-%d %H:%M:%S UTC"
VERDICT = re.compile(r"^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)\b")
MEASURE = re.compile(r"^(in_rise|out_rise)\s*=\s*(\S+)", re.MULTILINE)
STEP    = re.compile(r"^let\s+fine\s*=\s*(\S+)\s*$", re.MULTILINE | re.IGNORECASE)

# the rising delay that the log gives and the first value of values.csv agree
# to the five digits that signoff keeps
EDGE_TOLERANCE = 1e-4

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


# the report's errors are the datasheet's, so the shared table writer serves both
ReportError = DatasheetError


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    res: str
    cap: str


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    least: float | None
    most: float | None
    supplies: tuple


@dataclass(frozen=True)
class Config:
    corners: list
    rows: dict
    supplies: tuple
    benches: dict           # bench name: deck path


def corners_of(data, path):
    corners = []
    for table in data.get("corner", []):
        try:
            corners.append(Corner(table["name"], table["process"], float(table["temp"]),
                                  table["res"], table["cap"]))
        except (KeyError, TypeError, ValueError) as error:
            raise ReportError(f"{path}: a corner lacks or garbles {error}") from None
    if not corners:
        raise ReportError(f"{path} lists no corner")
    return corners


def load_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"{path} is missing") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path} is not TOML ({error})") from None


def read_config(path):
    data = load_toml(path)
    corners = corners_of(data, path)
    rows = {}
    for table in data.get("spec", []):
        if table.get("name") not in ROWS:
            continue
        supplies = table.get("at", {}).get("vdd")
        if not isinstance(supplies, list) or not supplies:
            raise ReportError(f"{path}: the row {table['name']} names no vdd list")
        rows[table["name"]] = Row(table["name"], table.get("figure", ""), table.get("unit", ""),
                                  table.get("min"), table.get("max"),
                                  tuple(float(vdd) for vdd in supplies))
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise ReportError(f"{path} has no row {', '.join(missing)}")
    supplies = rows[DELAY].supplies
    for row in rows.values():
        if row.supplies != supplies:
            raise ReportError(f"{path}: the row {row.name} is held at other supplies "
                              f"than {DELAY}")

    benches = {table["name"]: table.get("deck", "") for table in data.get("bench", [])}
    return Config(corners, rows, tuple(sorted(supplies)), benches)


def locked_corners(path):
    """The corners that CI signs off."""
    return corners_of(load_toml(path), path)


def sweep_step(deck):
    """Step of the offset bench's fine dc sweep, in volts."""
    try:
        text = deck.read_text()
    except OSError as error:
        raise ReportError(f"the offset bench can't be read ({error})") from None
    found = STEP.search(text)
    if not found:
        raise ReportError(f"{deck} holds no 'let fine' step of its fine sweep")
    return abs(spice_number(found.group(1)))


def spice_number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not found:
        raise ReportError(f"{text!r} is not a number")
    suffix = found.group(2)
    scale = 1e6 if suffix.startswith("meg") else SUFFIXES.get(suffix[:1], 1.0)
    return float(found.group(1)) * scale


# ----------------------------------------------------------------------------
# The run
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Run:
    command: str
    commit: str
    started: datetime.datetime
    ended: datetime.datetime
    version: str
    verdict: str
    spec_lines: list        # fail and note lines of the spec check


def read_output(path):
    try:
        lines = path.read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise ReportError(f"{path} is missing; make crossings writes it") from None

    header = {}
    for line in lines:
        key, _, value = line.partition(": ")
        if key in HEADER and key not in header:
            header[key] = value.strip()
    missing = [key for key in HEADER if not header.get(key)]
    if missing:
        raise ReportError(f"{path} has no {', '.join(missing)} line; make crossings "
                          f"writes them")
    try:
        started = datetime.datetime.strptime(header["started"], STAMP)
        ended = datetime.datetime.strptime(header["ended"], STAMP)
    except ValueError as error:
        raise ReportError(f"{path}: a time is garbled ({error})") from None

    verdicts = [line.strip() for line in lines if VERDICT.match(line.strip())]
    if len(verdicts) != 1:
        raise ReportError(f"{path} holds {len(verdicts)} signoff verdicts, not one")
    word = VERDICT.match(verdicts[0]).group(1)
    if word in ("ERROR", "PARTIAL"):
        raise ReportError(f"{path}: the run is not whole ({verdicts[0]})")

    version = next((line.split(":")[0] for line in lines if line.startswith("signoff ")), "")
    if not version:
        raise ReportError(f"{path} has no signoff banner")

    spec_lines, inside = [], False
    for line in lines:
        if re.match(r"^[A-Z/]+\s+\S", line):
            inside = line.split()[1] == "spec"
        elif inside and line.strip().startswith(("fail ", "note: ")):
            spec_lines.append(line.strip())
    return Run(header["command"], header["commit"], started, ended, version, verdicts[0],
               spec_lines)


def read_values(path, config, started):
    """Values of each row at each place, in the order that the benches printed them."""
    try:
        stat = path.stat()
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            records = list(reader)
            columns = set(reader.fieldnames or ())
    except FileNotFoundError:
        raise ReportError(f"{path} is missing; make crossings writes it") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise ReportError(f"{path} is not a values table ({error})") from None

    # strptime leaves the time naive, and the header stamps it in UTC
    modified = datetime.datetime.fromtimestamp(stat.st_mtime, datetime.timezone.utc)
    if modified.replace(tzinfo=None) < started:
        raise ReportError(f"{path} is older than the run of crossings.out")

    if not {"row", "where", "value"} <= columns:
        raise ReportError(f"{path} has no row, where and value columns")

    names = {corner.name for corner in config.corners}
    values = {}
    for number, record in enumerate(records, start=2):
        if None in record or None in record.values():
            raise ReportError(f"{path} line {number} is garbled")
        if record["row"] not in ROWS:
            continue
        found = re.fullmatch(r"(\S+) vdd=(\S+)", record["where"].strip())
        if not found or found.group(1) not in names:
            raise ReportError(f"{path} line {number}: unknown place {record['where']!r}")
        try:
            value = float(record["value"])
            vdd = float(found.group(2))
        except ValueError:
            raise ReportError(f"{path} line {number}: {record['value']!r} is not a "
                              f"number") from None
        if vdd not in config.supplies:
            raise ReportError(f"{path} line {number}: unknown place {record['where']!r}")
        if not math.isfinite(value):
            raise ReportError(f"{path} line {number}: the value is {record['value']}")
        values.setdefault((record["row"], found.group(1), vdd), []).append(value)
    if not values:
        raise ReportError(f"{path} holds no value of the rows {', '.join(ROWS)}")
    return values


def rising_delay(log):
    """The rising edge's delay in us, from the measures of the delay bench's log."""
    try:
        text = log.read_text(errors="replace")
    except FileNotFoundError:
        raise ReportError(f"{log} is missing, so the edges can't be told apart") from None
    found = {}
    for name, value in MEASURE.findall(text):
        if name in found:
            raise ReportError(f"{log} holds the measure {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ReportError(f"{log} gives {name} = {value!r}, which is not a number") from None
        if not math.isfinite(found[name]):
            raise ReportError(f"{log} gives {name} = {value!r}, which is not finite")
    if len(found) != 2:
        raise ReportError(f"{log} lacks the measures in_rise and out_rise")
    return (found["out_rise"] - found["in_rise"]) * 1e6


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Point:
    corner: Corner
    vdd: float
    rise: float | None
    fall: float | None
    offset: float | None
    iq_low: float | None
    iq_high: float | None


COLUMNS = (
    ("rise",    DELAY,   "delay rise (us)"),
    ("fall",    DELAY,   "delay fall (us)"),
    ("offset",  OFFSET,  "offset (mV)"),
    ("iq_low",  IQ_LOW,  "IQ low (uA)"),
    ("iq_high", IQ_HIGH, "IQ high (uA)"),
)


def single(values, key, path):
    found = values.get(key, [])
    if len(found) > 1:
        raise ReportError(f"{path} holds {len(found)} values of {key[0]} at {key[1]} "
                          f"vdd={key[2]:g}")
    return found[0] if found else None


def points_of(config, values, folder):
    path = folder / "spec" / "values.csv"
    points = []
    for corner in config.corners:
        for vdd in config.supplies:
            # the bench prints both edges or neither
            delays = values.get((DELAY, corner.name, vdd), [])
            if len(delays) not in (0, 2):
                raise ReportError(f"{path} holds {len(delays)} delays at {corner.name} "
                                  f"vdd={vdd:g}")
            rise = fall = None
            if len(delays) == 2:
                rise, fall = delays
                log = folder / "spec" / "delay" / f"{corner.name}_vdd_{vdd:g}" / "run.log"
                if abs(rising_delay(log) - rise) > EDGE_TOLERANCE * max(abs(rise), 1e-3):
                    raise ReportError(f"{log}: the rising edge is not the first delay of "
                                      f"values.csv")
            points.append(Point(corner, vdd, rise, fall,
                                single(values, (OFFSET, corner.name, vdd), path),
                                single(values, (IQ_LOW, corner.name, vdd), path),
                                single(values, (IQ_HIGH, corner.name, vdd), path)))
    return points


def within(row, value):
    return ((row.least is None or value >= row.least)
            and (row.most is None or value <= row.most))


def worst(points, field):
    """Point of the greatest value, or of the greatest magnitude for the offset."""
    measured = [point for point in points if getattr(point, field) is not None]
    if not measured:
        return None
    if field == "offset":
        return max(measured, key=lambda point: abs(point.offset))
    return max(measured, key=lambda point: getattr(point, field))


def limit_text(row):
    if row.least is not None and row.most is not None and row.least == -row.most:
        return f"within +-{row.most:g} {row.unit}"
    parts = []
    if row.least is not None:
        parts.append(f"at least {row.least:g} {row.unit}")
    if row.most is not None:
        parts.append(f"at most {row.most:g} {row.unit}")
    return " and ".join(parts) if parts else "none (stretch row)"


def place(point):
    return f"{point.corner.name} at {point.vdd:g} V"


def cell(value, row, field):
    if value is None:
        return "no value"
    text = f"{value:.4f}" if field == "offset" else f"{value:.4g}"
    return text if within(row, value) else f"{text} (missed)"


def duration(seconds):
    minutes, seconds = divmod(int(round(seconds)), 60)
    return f"{minutes} min {seconds} s" if minutes else f"{seconds} s"


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------


def write_report(config, run, points, step, locked):
    rows = config.rows
    names = [corner.name for corner in config.corners]
    repeated = [corner.name for corner in locked if corner.name in names]
    left_out = [f"{corner.name} ({corner.process}, {corner.temp:g} C, {corner.res})"
                for corner in locked if corner.name not in names]
    stamp = f"commit {run.commit}, started {run.started.strftime('%Y-%m-%d %H:%M UTC')}"
    out = []

    out.append(f".. Generated by {GENERATOR} from build/signoff/{RUN_NAME}.out and "
               f"build/signoff/{RUN_NAME}/spec/values.csv of the run on {stamp}. "
               f"Run make crossings to renew it.\n")
    title = "rect_comparator at the corner crossings"
    out.append(f"{title}\n{'=' * len(title)}\n")
    intro = [
        f"The comparator (rect_comparator) is simulated on its schematic at the "
        f"{len(names)} corners of ``{CONFIG}``, each at VDD of "
        f"{words(f'{vdd:g} V' for vdd in config.supplies)}.",
        "The configuration is run by ``make crossings`` and never by CI.",
    ]
    if left_out:
        intro.append(f"The corners {words(left_out)} of ``{LIMITS}`` are signed off by CI "
                     f"and are not run here.")
    if repeated:
        intro.append(f"The corner{'s' if len(repeated) > 1 else ''} {words(repeated)} of "
                     f"``{LIMITS}`` {'are' if len(repeated) > 1 else 'is'} repeated here "
                     f"as a reference.")
    intro.append(f"This report is generated by ``{GENERATOR}`` from that run.")
    out.append("\n".join(intro) + "\n")

    # 1 results
    out.append("1 Results\n---------\n")
    out.append("\n".join([
        "The delay is taken from the delay bench, whose input steps by 20 mV, from 10 mV "
        "below INN to 10 mV above it and back.",
        "The offset is taken from the offset bench without mismatch samples, and the "
        "supply currents from the supply bench.",
        f"The table below gives every value of the run on {stamp}.",
    ]) + "\n")
    header = ["corner", "process", "temp (C)", "res", "cap", "VDD (V)"]
    header += [title for _, _, title in COLUMNS]
    table = []
    for point in points:
        corner = point.corner
        table.append([corner.name, corner.process, f"{corner.temp:g}", corner.res,
                      corner.cap, f"{point.vdd:g}"]
                     + [cell(getattr(point, field), rows[row], field)
                        for field, row, _ in COLUMNS])
    out.append(list_table(header, table))

    # 2 worst cases
    out.append("2 Worst cases\n-------------\n")
    out.append("\n".join([
        "The worst value of each column is listed below with its limit.",
        "The worst delay and supply current are the greatest, and the worst offset is the "
        "one of greatest magnitude.",
    ]) + "\n")
    table = []
    for field, row, title in COLUMNS:
        point = worst(points, field)
        if point is None:
            table.append([title, limit_text(rows[row]), "no value", "none"])
        else:
            table.append([title, limit_text(rows[row]),
                          cell(getattr(point, field), rows[row], field), place(point)])
    out.append(list_table(["figure", "limit", "worst", "where"], table, [22, 22, 18, 38]))

    gaps = [f"{title} at {place(point)}" for point in points for field, _, title in COLUMNS
            if getattr(point, field) is None]
    misses = [f"{title} at {place(point)}" for point in points
              for field, row, title in COLUMNS
              if getattr(point, field) is not None
              and not within(rows[row], getattr(point, field))]
    closing = []
    if gaps:
        closing.append(f"The comparator gave no value for {words(gaps)}, so it stops "
                       f"working there (a stuck output or a failed operating point).")
    else:
        closing.append("Every bench gave every value at every corner and supply, so the "
                       "comparator switched both ways at each of them.")
    if misses:
        closing.append(f"These values miss their limit: {words(misses)}.")
    else:
        closing.append(f"Every delay is {limit_text(rows[DELAY])} for the 20 mV step and "
                       f"every offset {limit_text(rows[OFFSET])}.")
    closing += [
        "With the usual 100 mV input step that ends 10 mV past the trip point, the "
        "schematic misses the delay limit at crossings as well, chiefly the cold ones "
        "(``doc/rect_comparator.rst`` section 3.2).",
        f"The offset bench sweeps INP in steps of {step * 1e6:g} uV, and OUT swings within "
        f"about one step, so each trip point is known to one step.",
        f"An offset of {step * 1e3 / 2:g} mV or less therefore means that the trip lies "
        f"within one step of INN.",
    ]
    out.append("\n".join(closing) + "\n")

    # 3 run
    out.append("3 Run\n-----\n")
    out.append("The run that gave every value above is recorded in the table below.\n")
    table = [
        ["command", f"``{run.command}``"],
        ["commit", run.commit],
        ["started", run.started.strftime("%Y-%m-%d %H:%M UTC")],
        ["run time", duration((run.ended - run.started).total_seconds())],
        ["signoff version", run.version.removeprefix("signoff ")],
        ["verdict", f"``{run.verdict}``"],
    ]
    table += [["spec check", plain(line)] for line in run.spec_lines]
    out.append(list_table(["item", "value"], table, [25, 75]))
    if any("has no layout yet" in line for line in run.spec_lines):
        out.append("\n".join([
            "The spec check of signoff fails while the comparator has no layout, because "
            "a row must hold on the extracted netlist.",
            "The values are therefore judged here on the schematic against the limits of "
            "the rows.",
        ]) + "\n")
    return "\n".join(out), gaps, misses


# ----------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------


def generate(root, build):
    config = read_config(root / CONFIG)
    deck = config.benches.get("offset")
    if not deck:
        raise ReportError(f"{CONFIG} has no offset bench")
    step = sweep_step(root / deck)
    folder = build / "signoff" / RUN_NAME
    run = read_output(build / "signoff" / f"{RUN_NAME}.out")
    values = read_values(folder / "spec" / "values.csv", config, run.started)
    points = points_of(config, values, folder)
    return write_report(config, run, points, step, locked_corners(root / LIMITS))


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"write {OUTPUT} from the crossings run")
    parser.add_argument("--root", default=str(ROOT), help="project root of the configuration")
    parser.add_argument("--build", default=str(ROOT / "build"), help="folder of the run")
    parser.add_argument("--out", default=str(ROOT / OUTPUT), help="report to write")
    arguments = parser.parse_args(argv)
    try:
        text, gaps, misses = generate(Path(arguments.root), Path(arguments.build))
    except ReportError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"crossings: wrote {out}")

    # the report is kept either way, and a gap or a miss fails the make target
    if gaps or misses:
        print(f"crossings: {len(gaps)} values missing, {len(misses)} limits missed",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
