#!/usr/bin/env python3
# ============================================================================
# characterise.py : table of on-current per width of hv switches
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import jinja2

from mekal import tech
from mekal.measure import ron, spice

ROOT     = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "switch" / "ron.sp.j2"
LIMITS   = ROOT / "signoff" / "primitives.limits.toml"
OUTPUT   = ROOT / "mekal" / "data" / "ron_w.toml"

MODELS   = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
LENGTHS  = {"n": (0.45, 0.5, 0.6, 0.8, 1.0), "p": (0.4, 0.5, 0.6, 0.8, 1.0)}
SUPPLIES = (1.2, 3.3)
# every process at three temperatures, so a switch is sized beyond the locked corners
PROCESSES    = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
STEPS_MV = tuple(range(10, 401, 10))
FINGER_W = 5.0
FINGERS  = 2

MODEL_FILES = ("cornerMOShv.lib", "sg13g2_moshv_mod.lib")
REVISION    = re.compile(r"^\*\s*Revision:\s*(\S+)", re.M)
RELEASE     = re.compile(r"^## \[([^\]]+)\]\s*-\s*(\S+)", re.M)
NGSPICE     = re.compile(r"ngspice-(\S+)")


class CharacteriseError(RuntimeError):
    """An input or a run that stops the table from being written."""


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------


def locked_corners(path=LIMITS):
    """Name, process and temperature of each locked corner."""
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except OSError as error:
        raise CharacteriseError(f"{path}: can't read the limits ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: not a TOML file ({error})") from None
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CharacteriseError(f"{path}: holds no [[corner]] table")
    corners = []
    for number, entry in enumerate(entries, 1):
        missing = [key for key in ("name", "process", "temp") if key not in entry]
        if missing:
            raise CharacteriseError(f"{path}: corner {number} has no {', '.join(missing)}")
        corners.append((entry["name"], entry["process"], entry["temp"]))
    return corners


def all_corners(locked):
    """The locked corners by their names, then every other process and temperature."""
    corners = list(locked)
    taken = {(process, temp) for _, process, temp in locked}
    for process in PROCESSES:
        for temp in TEMPERATURES:
            if (process, temp) not in taken:
                corners.append((f"{process}{temp:+d}", process, temp))
    return corners


def kit_description():
    """Kit release, model revisions and simulator version, one line each."""
    kit = Path(spice.kit_folder())
    changelog = kit / "CHANGELOG.md"
    try:
        release = RELEASE.search(changelog.read_text())
    except OSError as error:
        raise CharacteriseError(f"{changelog}: can't read it ({error.strerror})") from None
    if release is None:
        raise CharacteriseError(f"{changelog}: holds no release heading")
    lines = [("kit changelog", f"{release.group(1)} - {release.group(2)}")]

    for name in MODEL_FILES:
        path = kit / "libs.tech" / "ngspice" / "models" / name
        try:
            found = REVISION.search(path.read_text(errors="replace"))
        except OSError as error:
            raise CharacteriseError(f"{path}: can't read it ({error.strerror})") from None
        if found is None:
            raise CharacteriseError(f"{path}: holds no Revision line")
        lines.append((name, f"revision {found.group(1)}"))

    executable = shutil.which("ngspice")
    if executable is None:
        raise CharacteriseError("ngspice is not on the path")
    result = subprocess.run([executable, "-v"], stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    version = NGSPICE.search(result.stdout + result.stderr)
    if version is None:
        raise CharacteriseError("ngspice -v printed no version")
    lines.append(("simulator", f"ngspice {version.group(1)}"))
    return lines


def bench_template():
    try:
        text = TEMPLATE.read_text()
    except OSError as error:
        raise CharacteriseError(f"{TEMPLATE}: can't read it ({error.strerror})") from None
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.from_string(text)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


def render(template, kind, length, width=FINGER_W * FINGERS, fingers=FINGERS):
    return template.render(type=kind, model=MODELS[kind], l=length, width=width,
                           fingers=fingers, finger_w=width / fingers, steps=STEPS_MV)


def step_name(step):
    return f"ua_per_um_{step:03d}"


def measure(template, kind, length, corner, vdd, folder):
    """Current per um at each step of one device at one corner and supply."""
    name, process, temp = corner
    names = ("points",) + tuple(step_name(step) for step in STEPS_MV)
    where = f"{kind} l={length} at {name} and vdd {vdd} V"
    try:
        figures = spice.run_bench(render(template, kind, length), "* no subcircuit\n", folder,
                                  corner=f"mos_{process}", temperature=temp, vdd=vdd,
                                  names=names)
    except spice.MeasureError as error:
        raise CharacteriseError(f"{where}: {error}") from None
    if figures["points"] != len(STEPS_MV):
        raise CharacteriseError(f"{where}: the sweep gave {figures['points']:g} points, "
                                f"not {len(STEPS_MV)} (see {folder})")
    currents = [figures[step_name(step)] for step in STEPS_MV]
    for step, before, after in zip(STEPS_MV[1:], currents, currents[1:]):
        if not 0 < before < after:
            raise CharacteriseError(f"{where}: the current does not rise to {step} mV "
                                    f"({before:g} then {after:g} uA/um, see {folder})")
    return currents


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------


def number(value):
    """Six significant digits, written as a TOML float."""
    return repr(float(f"{value:.6g}"))


def table_text(points, description):
    lines = [
        "# " + "=" * 76,
        "# ron_w.toml : drain current per um of width of fully-on hv switches",
        "# " + "=" * 76,
        "# Written by benches/switch/characterise.py from benches/switch/ron.sp.j2",
        f"# with the {tech.KIT} models. Do not edit it by hand, run the script again.",
    ]
    width = max(len(name) for name, _ in description) + 1
    lines += [f"# {name + ':':<{width}} {value}" for name, value in description]
    lines += [
        f"# Device: {FINGERS} fingers of {FINGER_W:g} um (w={FINGER_W * FINGERS:g}u "
        f"ng={FINGERS}), drain and bulk at the rail and the",
        "# source driven beyond it by vds, gate at the other rail (NMOS drain at",
        "# 0 V and gate at vdd, PMOS drain at vdd and gate at 0 V). Corners other",
        "# than the locked ones are named by process and temperature (ss+125).",
        "# Currents are in uA per um of total width, at each vds_mv.",
        "",
        f'kit      = "{tech.KIT}"',
        f"finger_w = {FINGER_W!r}",
        f"fingers  = {FINGERS}",
        f"vds_mv   = [{', '.join(str(step) for step in STEPS_MV)}]",
    ]
    for kind, length, (name, process, temp), vdd, currents in points:
        lines += [
            "",
            "[[point]]",
            f'type      = "{kind}"',
            f"l         = {length!r}",
            f'corner    = "{name}"',
            f'process   = "{process}"',
            f"temp      = {temp!r}",
            f"vdd       = {vdd!r}",
            f"ua_per_um = [{', '.join(number(value) for value in currents)}]",
        ]
    return "\n".join(lines) + "\n"


def write_table(text, output):
    """Write through a temporary file, checked by the reader before renaming."""
    output = Path(output).resolve()
    output.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=".ron_w.", suffix=".toml", dir=output.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)

        # mkstemp makes the file private, so give it the usual mode
        mask = os.umask(0)
        os.umask(mask)
        os.chmod(temporary, 0o666 & ~mask)
        ron.load(temporary)
        os.replace(temporary, output)
    except BaseException:
        os.unlink(temporary)
        raise


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------


def characterise(output=OUTPUT):
    corners = all_corners(locked_corners())
    description = kit_description()
    template = bench_template()
    base = tempfile.mkdtemp(prefix="ron_w_")
    points = []
    for kind in MODELS:
        for length in LENGTHS[kind]:
            for corner in corners:
                for vdd in SUPPLIES:
                    folder = os.path.join(base, f"{kind}_{length}_{corner[0]}_{vdd}")
                    currents = measure(template, kind, length, corner, vdd, folder)
                    points.append((kind, length, corner, vdd, currents))
                    print(f"{kind} l={length} {corner[0]} {vdd} V: "
                          f"{currents[STEPS_MV.index(250)]:.4g} uA/um at 250 mV", flush=True)
    write_table(table_text(points, description), output)

    # run folders are kept only when a run failed
    shutil.rmtree(base)
    return len(points)


def main(arguments):
    if len(arguments) > 1:
        print("usage: python benches/switch/characterise.py [OUTPUT]", file=sys.stderr)
        return 2
    output = arguments[0] if arguments else OUTPUT
    try:
        count = characterise(output)
    except (CharacteriseError, ron.TableError, spice.MeasureError) as error:
        print(f"characterise.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {count} points to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
