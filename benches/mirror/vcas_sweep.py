#!/usr/bin/env python3
# ============================================================================
# vcas_sweep.py : mirror ratio error against its drain voltage
# ============================================================================

import re
import shutil
import sys
import tempfile
import tomllib
from pathlib import Path

from mekal import sweep
from mekal.measure import spice
from mekal.primitives import current_mirror

ROOT   = Path(__file__).resolve().parents[2]
BENCH  = ROOT / "benches" / "mirror" / "mirror.sp"
FORCED = ROOT / "benches" / "mirror" / "vcas_sweep.sp"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
CONFIG = ROOT / "signoff" / "primitives.toml"
SWEEP  = ROOT / "designs" / "primitives" / "sweep.toml"

IIN      = "50n"
SUPPLIES = (1.2, 3.3)
VCAS     = tuple(round(0.35 + 0.05 * step, 2) for step in range(16))
FIGURES  = ("error_pct", "vin_mv", "vx1_mv", "dvx_mv")

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

# probes of the bench's own bias, read at its first operating point
PROBES = """\
let vin_mv = v(in) * 1000
let vx1_mv = v(xdut.x1) * 1000
let dvx_mv = (v(xdut.x2) - v(xdut.x1)) * 1000
echo "vin_mv = $&vin_mv"
echo "vx1_mv = $&vx1_mv"
echo "dvx_mv = $&dvx_mv"
"""
IIN_LINE   = re.compile(r"^\.param\s+iin\s*=.*$", re.M)
VCAS_LINE  = re.compile(r"^\.param\s+vcas\s*=.*$", re.M)
ERROR_ECHO = re.compile(r"^echo \"error_pct = .*$", re.M)


class SweepError(RuntimeError):
    """An input that stops the sweep."""


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise SweepError(f"{path}: can't read it ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SweepError(f"{path}: not a TOML file ({error})") from None


def locked_corners():
    """Name, process and temperature of each locked corner."""
    corners = []
    for entry in read_toml(LIMITS).get("corner", []):
        missing = [key for key in ("name", "process", "temp") if key not in entry]
        if missing:
            raise SweepError(f"{LIMITS}: a corner has no {', '.join(missing)}")
        corners.append((entry["name"], entry["process"], entry["temp"]))
    if not corners:
        raise SweepError(f"{LIMITS}: holds no [[corner]] table")
    return corners


def reference_netlist():
    """Schematic subcircuit of the configuration's reference mirror."""
    name = read_toml(CONFIG).get("vars", {}).get("reference_mirror")
    if name is None:
        raise SweepError(f"{CONFIG}: [vars] names no reference_mirror")
    found = [record for _, record in sweep.load(SWEEP) if record.name == name]
    if len(found) != 1:
        raise SweepError(f"{SWEEP}: holds {len(found)} records named {name}")
    return current_mirror.netlist(found[0])


def replace_once(pattern, text, line, where):
    text, count = pattern.subn(line, text)
    if count != 1:
        raise SweepError(f"{where}: {count} lines match {pattern.pattern}, not one")
    return text


def bench_with_probes():
    """The mirror bench at IIN, printing its node voltages too."""
    text = replace_once(IIN_LINE, BENCH.read_text(), f".param iin = {IIN}", BENCH)
    return replace_once(ERROR_ECHO, text, lambda found: found.group(0) + "\n" + PROBES, BENCH)


def forced_deck(vcas):
    text = replace_once(IIN_LINE, FORCED.read_text(), f".param iin = {IIN}", FORCED)
    return replace_once(VCAS_LINE, text, f".param vcas = {vcas}", FORCED)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


def thermal_mv(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE * 1000


def row(label, corner, vdd, figures):
    start = f"{corner[0]:<8} {vdd:>4.1f} {label:>8}"
    if figures["vin_mv"] > vdd * 1000:
        return f"{start} input branch off, IN above the supply"
    thermal = thermal_mv(corner[2])
    return (f"{start} {figures['vin_mv']:>7.1f} "
            f"{figures['vx1_mv']:>7.1f} {figures['vx1_mv'] / thermal:>6.2f} "
            f"{figures['dvx_mv']:>7.2f} {figures['error_pct']:>+9.4f}")


def run(deck, netlist, corner, vdd, folder):
    _, process, temp = corner
    return spice.run_bench(deck, netlist, folder, corner=f"mos_{process}", temperature=temp,
                           vdd=vdd, names=FIGURES)


def sweep_all():
    corners = locked_corners()
    netlist = reference_netlist()
    bench = bench_with_probes()
    base = Path(tempfile.mkdtemp(prefix="vcas_sweep_"))
    print(f"iin = {IIN}A, OUT at half the supply, schematic netlist; "
          f"vx1/UT is the mirror devices' VDS in thermal voltages")
    print(f"{'corner':<8} {'vdd':>4} {'vcas_v':>8} {'vin_mv':>7} {'vx1_mv':>7} "
          f"{'vx1/UT':>6} {'dvx_mv':>7} {'error_pct':>9}")
    for vdd in SUPPLIES:
        for corner in corners:
            where = base / f"{corner[0]}_{vdd}"
            print(row("bench", corner, vdd, run(bench, netlist, corner, vdd, where / "bench")))
            for vcas in VCAS:
                figures = run(forced_deck(vcas), netlist, corner, vdd, where / f"{vcas}")
                print(row(f"{vcas:.2f}", corner, vdd, figures), flush=True)

    # run folders are kept only when a run failed
    shutil.rmtree(base)


def main(arguments):
    if arguments:
        print("usage: python benches/mirror/vcas_sweep.py", file=sys.stderr)
        return 2
    try:
        sweep_all()
    except (SweepError, sweep.SweepError, spice.MeasureError, OSError) as error:
        print(f"vcas_sweep.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
