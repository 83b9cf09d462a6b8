# ============================================================================
# datasheet.py : run readers and table writers of the datasheet generators
# ============================================================================

import argparse
import csv
import datetime
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from mekal import sweep                                    # noqa: E402

VERDICT = re.compile(r"^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)\b")


class DatasheetError(Exception):
    """An input of the datasheet that is missing, garbled or out of step."""


# ----------------------------------------------------------------------------
# The signoff run
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Run:
    verdict: str            # last line that signoff printed
    date: str               # end of the run, UTC
    commit: str
    report: dict
    folder: Path            # build/signoff/NAME
    build: Path

    def stamp(self):
        return f"the signoff run of {self.date} on commit {self.commit}"


def read_json(path, target):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; make {target} runs signoff, which writes it")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path} is not a signoff report ({error})") from None
    for key in ("verdict", "figures", "checks", "inputs"):
        if not isinstance(data, dict) or key not in data:
            raise DatasheetError(f"{path} is not a signoff report (no '{key}')")
    return data


def verdict_line(path, target):
    """The last line of the saved signoff output, which must be its verdict."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; make {target} saves the output of "
                             f"signoff run there")
    lines = [line.rstrip() for line in path.read_text(errors="replace").splitlines()]
    lines = [line for line in lines if line]
    if not lines:
        raise DatasheetError(f"{path} is empty")
    last = lines[-1]
    if not VERDICT.match(last):
        raise DatasheetError(f"{path}: the last line is not a signoff verdict: {last!r}")
    return last


def commit_of(root, outputs):
    """Short commit of HEAD, its time, and whether tracked inputs differ from it."""
    try:
        head = git(root, "rev-parse", "--short", "HEAD").strip()
        seconds = int(git(root, "log", "-1", "--format=%ct", "HEAD"))
        status = git(root, "status", "--porcelain", "--untracked-files=no")
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git can't name the commit of {root} ({error})") from None

    # the datasheet and its generated files are outputs of the run, not inputs
    changed = [line[3:] for line in status.splitlines() if line.strip()]
    changed = [path for path in changed if not path.startswith(outputs)]
    text = head + (" with uncommitted changes" if changed else "")
    return text, seconds


def git(root, *arguments):
    done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True,
                          check=True)
    return done.stdout


def read_run(build, name, checks, target, outputs):
    """The saved output and the report of one run, checked against each other."""
    output = build / "signoff" / f"{name}.out"
    folder = build / "signoff" / name
    line = verdict_line(output, target)
    word = VERDICT.match(line).group(1)
    if word == "ERROR":
        raise DatasheetError(f"{output}: signoff could not read the configuration ({line})")
    if word == "PARTIAL":
        raise DatasheetError(f"{output}: the run left checks out ({line}); the datasheet "
                             f"needs a whole run")
    report = read_json(folder / "report.json", target)
    for check in checks:
        status = report["checks"].get(check, {}).get("status")
        if status not in ("pass", "fail", "open"):
            raise DatasheetError(f"{folder / 'report.json'}: the check {check} did not run "
                                 f"(status {status})")
    if report["verdict"] != word:
        raise DatasheetError(
            f"{folder / 'report.json'} gives the verdict {report['verdict']} but {output} "
            f"ends in {line!r}, so they come from different runs")

    # the report is written just before the verdict line
    ended = output.stat().st_mtime
    if (folder / "report.json").stat().st_mtime > ended + 2:
        raise DatasheetError(f"{folder / 'report.json'} is newer than {output}; run "
                             f"make {target} again")
    commit, committed = commit_of(ROOT, outputs)
    if committed > ended:
        raise DatasheetError(f"{output} is older than the commit at HEAD; run make "
                             f"{target} again")
    date = datetime.datetime.fromtimestamp(ended, tz=datetime.timezone.utc)
    return Run(line, date.strftime("%Y-%m-%d %H:%M UTC"), commit, report, folder, build)


def judged(report, key, data):
    """Whether some bytes are the input that the run judged under a key."""
    digest = report["inputs"].get(key)
    if digest is None:
        raise DatasheetError(f"report.json lists no input {key}")
    return hashlib.sha256(data).hexdigest() == digest


@dataclass(frozen=True)
class Config:
    corners: dict           # corner name: its supply in V, in the limits' order
    rows: list              # (origin, [[spec]] table), locked rows first
    benches: dict           # bench name: deck path


def read_config(path, cell=None):
    """Corners, rows and benches of a configuration, the rows of one cell if named."""
    data = load_toml(path)
    if "include" not in data:
        raise DatasheetError(f"{path} includes no limits file")
    limits = load_toml(ROOT / data["include"])
    corners = {corner["name"]: float(corner["vdd"]) for corner in limits.get("corner", [])}
    if not corners:
        raise DatasheetError(f"{path}: its limits name no corner")
    rows = [("locked", row) for row in limits.get("spec", [])] + \
        [("project", row) for row in data.get("spec", [])]
    if cell is not None:
        rows = [(origin, row) for origin, row in rows if row.get("cell") == cell]
        if not rows:
            raise DatasheetError(f"{path} and its limits hold no row of {cell}")
    benches = {bench["name"]: bench.get("deck", "") for bench in data.get("bench", [])}
    return Config(corners, rows, benches)


def read_record(path, kind):
    """The one record of a kind in a sweep file."""
    try:
        loaded = sweep.load(path)
    except sweep.SweepError as error:
        raise DatasheetError(str(error)) from None
    found = [record for found_kind, record in loaded if found_kind == kind]
    if len(found) != 1:
        raise DatasheetError(f"{path} holds {len(found)} {kind} records, not one")
    return found[0]


def judged_netlist(report, path, text, name, target):
    """A record's rendered netlist, which must be the one that the run judged."""
    if not judged(report, path, text.encode()):
        raise DatasheetError(f"record {name} renders a netlist other than the one "
                             f"that the run judged; run make {target} again")
    return text


def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: can't read the configuration ({error})") from None


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------


def list_table(header, rows, widths=None):
    """A list-table; a blank cell is an error, never a table with a gap."""
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        if len(row) != len(header):
            raise DatasheetError(f"a table row has {len(row)} cells against {len(header)}: "
                                 f"{row}")
        for index, cell in enumerate(row):
            text = str(cell).strip()
            if not text:
                raise DatasheetError(f"a table cell is blank in the row {row}")
            lines.append(("   * - " if index == 0 else "     - ") + text)
    return "\n".join(lines) + "\n"


def plain(text):
    """Text from signoff, with the characters that reStructuredText reads escaped."""
    return re.sub(r"([\\`*_|<>\[\]])", r"\\\1", text)


def number(value, digits=5):
    return f"{value:.{digits}g}"


def condition(text):
    """Where a value was taken, as 'vdd=1.2' becomes 'at 1.2 V'."""
    text = re.sub(r"\bvdd=(\S+)", r"at \1 V", text.strip())
    text = re.sub(r"\btemp=(\S+)", r"\1 C", text)
    return text


def split_where(where):
    """Corner and condition of a values.csv place, as 'ss_cold vdd=1.2'."""
    corner = re.split(r"[ ,]", where.strip(), maxsplit=1)[0]
    rest = where.strip()[len(corner):].lstrip(" ,")
    return corner, condition(rest)


# ----------------------------------------------------------------------------
# Tables of the run
# ----------------------------------------------------------------------------


def run_summary(run):
    """Verdict, date, commit and signoff version of the run."""
    rows = [
        ["verdict (last line printed)",
         plain(run.verdict) if "`" in run.verdict else f"``{run.verdict}``"],
        ["date of the run", run.date],
        ["commit", run.commit],
        ["signoff version", str(run.report.get("version", "not given"))],
    ]
    return list_table(["item", "value"], rows, widths=[30, 70])


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    line: int               # line of values.csv, for messages


def read_value_lines(folder):
    """Every line of spec/values.csv, in the file's order."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; the run's spec check did not finish")
    found = []
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: the columns row, where and value are missing")
        for line_number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{line_number}: {line['value']!r} is not a "
                                     f"number") from None
            found.append(Value(line["row"], line["where"] or "", value,
                               line.get("unit") or "", line.get("netlist") or "",
                               line_number))
    return found


def read_values(folder):
    """Values of every specification row, by row name, as (where, value) pairs."""
    found = {}
    for line in read_value_lines(folder):
        found.setdefault(line.row, []).append((line.where, line.value))
    return found


def read_summary(folder):
    """Rows of spec/table.md, by their first cell."""
    path = folder / "spec" / "table.md"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; the run's spec check did not finish")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("|"):
        raise DatasheetError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for wanted in ("Row", "Worst", "Where", "Status"):
        if wanted not in header:
            raise DatasheetError(f"{path}: the column {wanted} is missing")
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: the line {line!r} has {len(cells)} cells")
        rows[cells[0]] = dict(zip(header, cells))
    return rows


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none (stretch row)"


def margin(row, value):
    """Distance to the nearer limit; the least margin is the worst value."""
    distances = [value - row["min"]] if row.get("min") is not None else []
    distances += [row["max"] - value] if row.get("max") is not None else []
    return min(distances) if distances else 0.0


def least_margin(row, stated, values):
    """The (where, value) of least margin, which must be table.md's worst and its place."""
    name = row["name"]

    # Of equal margins signoff takes the first in values.csv, and so does min.
    where, worst = min(values, key=lambda pair: margin(row, pair[1]))
    try:
        given = float(stated["Worst"])
    except ValueError:
        raise DatasheetError(f"spec/table.md: the worst value of {name} is "
                             f"{stated['Worst']!r}") from None
    if abs(given - worst) > 1e-4 * max(abs(worst), 1e-12):
        raise DatasheetError(f"spec/table.md gives {name} a worst value of {given:g}, but "
                             f"the value of least margin in values.csv is {worst:g}")
    if stated["Where"].split() != where.split():
        raise DatasheetError(f"spec/table.md places the worst value of {name} at "
                             f"{stated['Where']!r}, but the value of least margin in "
                             f"values.csv is at {where!r}")
    return where, worst


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def command(argv, generate, document, out, label):
    """Write the files of generate(build) into a folder, or none and exit 1."""
    parser = argparse.ArgumentParser(description=f"write the generated files of {document}")
    parser.add_argument("--build", default=str(ROOT / "build"),
                        help="folder of the views and the signoff run")
    parser.add_argument("--out", default=str(out), help="folder of the generated files")
    arguments = parser.parse_args(argv)
    try:
        run, files = generate(Path(arguments.build))
    except DatasheetError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, data in files.items():
        (folder / name).write_bytes(data)
    print(f"{label}: wrote {len(files)} files to {folder} from {run.stamp()}; {run.verdict}")
    return 0
