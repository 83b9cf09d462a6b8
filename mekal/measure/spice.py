# ============================================================================
# spice.py : ngspice runs of bench decks in their own folders
# ============================================================================

import math
import os
import re
import shutil
import subprocess

from mekal import tech

MODELS        = ("libs.tech", "ngspice", "models")
KIT_SETTINGS  = ("libs.tech", "ngspice", ".spiceinit")
ONE_THREAD    = b"set num_threads=1\n"
ERROR_LINE    = re.compile(r"\berror\b", re.I)


class MeasureError(RuntimeError):
    """A bench or netlist that can't give the figure asked for."""


# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------


def kit_path(*parts):
    """Path under the kit's folder, whether or not it exists."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the kit's models can't be found")
    return os.path.join(root, tech.KIT, *parts)


def kit_folder():
    folder = kit_path()
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder} is not a folder")
    return folder


def write_settings(folder):
    """Copy the kit's .spiceinit into the run folder, limited to one thread.

    The kit's file names its models through $PDK_ROOT/$PDK, which ngspice
    reads from the environment of the run.
    """
    source = kit_path(*KIT_SETTINGS)
    if not os.path.isfile(source):
        raise MeasureError(f"{source} is missing")
    with open(source, "rb") as stream:
        settings = stream.read()
    if settings and not settings.endswith(b"\n"):
        settings += b"\n"
    with open(os.path.join(folder, ".spiceinit"), "wb") as stream:
        stream.write(settings + ONE_THREAD)


def compose(bench_text, include, corner="mos_tt", temperature=27, vdd=3.3, sections=()):
    """Bench deck with the model header and the subcircuit file ahead of its body.

    sections adds (library file, section) pairs of the kit's other corner
    libraries, such as ("cornerCAP.lib", "cap_typ").
    """
    lines = bench_text.splitlines()
    if not lines:
        raise MeasureError("the bench deck is empty")
    libraries = []
    for name, section in (("cornerMOShv.lib", corner),) + tuple(sections):
        library = os.path.join(kit_folder(), *MODELS, name)
        if not os.path.isfile(library):
            raise MeasureError(f"{library} is missing")
        libraries.append(f".lib {library} {section}")
    header = [
        lines[0],
        *libraries,
        f".temp {temperature}",
        f".param vdd={vdd}",
        "* iteration limits, ngspice defaults",
        ".option itl1=100 itl2=50 itl4=10",
        f".include {include}",
    ]
    body = lines[1:]
    if not any(line.strip().lower() == ".end" for line in body):
        body.append(".end")
    return "\n".join(header + body) + "\n"


def run_bench(bench_text, netlist_text, folder, corner="mos_tt", temperature=27, vdd=3.3,
              names=("vos_uv",), sections=()):
    """Run a bench deck on a subcircuit in ngspice and return its figures."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise MeasureError("ngspice is not on the path")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    write_settings(folder)

    # deck and subcircuit
    include = os.path.join(folder, "subcircuit.spice")
    with open(include, "w") as stream:
        stream.write(netlist_text if netlist_text.endswith("\n") else netlist_text + "\n")
    with open(os.path.join(folder, "deck.sp"), "w") as stream:
        stream.write(compose(bench_text, include, corner, temperature, vdd, sections))

    # simulation
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder, PDK=tech.KIT)
    result = subprocess.run([executable, "-b", "deck.sp"], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log = os.path.join(folder, "ngspice.log")
    with open(log, "w") as stream:
        stream.write(output)

    # outcome
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode} (see {log})")
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise MeasureError(f"ngspice printed an error: {errors[0]} (see {log})")
    try:
        return parse_figures(output, names)
    except MeasureError as error:
        raise MeasureError(f"{error} (see {log})") from None


def parse_figures(text, names=("vos_uv",)):
    """Values of lines 'NAME = NUMBER', one line for each name."""
    figures = {}
    for name in names:
        pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=(.*)$", re.M)
        found = pattern.findall(text)
        if not found:
            raise MeasureError(f"the output holds no {name}")
        if len(found) > 1:
            raise MeasureError(f"the output holds {name} {len(found)} times")
        value = found[0].strip()
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise MeasureError(f"{name} = {value} is not finite")
        figures[name] = number
    return figures
