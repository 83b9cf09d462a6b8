# ============================================================================
# test_mirror_bench.py : mirror bench scale and bias against hand figures
# ============================================================================

import math
import os
import re
import tomllib

from mekal import sweep
from mekal.measure import spice
from mekal.primitives import current_mirror

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH   = os.path.join(ROOT, "benches", "mirror", "mirror.sp")
LIMITS  = os.path.join(ROOT, "signoff", "primitives.limits.toml")
CONFIG  = os.path.join(ROOT, "signoff", "primitives.toml")
SWEEP   = os.path.join(ROOT, "designs", "primitives", "sweep.toml")
FIGURES = ("error_pct", "rout_mohm")

# slope factor of sg13_hv_nmos in weak inversion, from its subthreshold slope
SLOPE     = 1.4
BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19


def reference_record():
    with open(CONFIG, "rb") as stream:
        name = tomllib.load(stream)["vars"]["reference_mirror"]
    found = [record for kind, record in sweep.load(SWEEP) if record.name == name]
    assert len(found) == 1, f"{SWEEP} holds {len(found)} records named {name}"
    return found[0]


def reference_netlist():
    """Subcircuit of the configuration's reference mirror, from its template."""
    return current_mirror.netlist(reference_record())


def limits():
    with open(LIMITS, "rb") as stream:
        return tomllib.load(stream)


def entry(table, name):
    found = [item for item in limits()[table] if item["name"] == name]
    assert len(found) == 1, f"{LIMITS} holds {len(found)} [[{table}]] named {name}"
    return found[0]


def bench_text():
    with open(BENCH) as stream:
        return stream.read()


def run_typical(netlist, folder, bench=None, names=FIGURES):
    """Figures of the mirror bench at the typical corner."""
    corner = entry("corner", "tt")
    return spice.run_bench(bench or bench_text(), netlist, folder,
                           corner=f"mos_{corner['process']}", temperature=corner["temp"],
                           vdd=corner["vdd"], names=names)


# ----------------------------------------------------------------------------
# Reference record
# ----------------------------------------------------------------------------


def test_reference_figures_at_typical(tmp_path):
    folder = tmp_path / "run"
    figures = run_typical(reference_netlist(), folder)

    with open(folder / "ngspice.log") as stream:
        log = stream.read()
    for name in FIGURES:
        printed = re.findall(r"^\s*" + name + r"\s*=", log, re.M)
        assert len(printed) == 1, f"{name} is printed {len(printed)} times"

    print(f"\nmirror_ref at tt: error_pct = {figures['error_pct']:.4f}, "
          f"rout_mohm = {figures['rout_mohm']:.1f}")
    assert figures["rout_mohm"] > 0


# ----------------------------------------------------------------------------
# Bench sign and scale
# ----------------------------------------------------------------------------


def test_three_quarter_output_reads_minus_25(tmp_path):
    # six fingers of 2 um keep XM2's finger width, so only the count changes
    netlist = reference_netlist()
    line = "XM2 X2 IN VS B sg13_hv_nmos w=16u l=2u ng=8 m=1"
    assert netlist.count(line) == 1
    netlist = netlist.replace(line, "XM2 X2 IN VS B sg13_hv_nmos w=12u l=2u ng=6 m=1")

    simulated = run_typical(netlist, tmp_path / "run")["error_pct"]
    hand = (3 / 4 - 1) * 100
    print(f"\nXM2 at 12 um: error_sim = {simulated:.3f} %, error_hand = {hand:.1f} %")
    assert abs(simulated - hand) <= 1.0


# ----------------------------------------------------------------------------
# Cascode bias
# ----------------------------------------------------------------------------


def bias_width(bench, name, length):
    """Width of one bias device of the bench, which must have the given length."""
    found = re.findall(r"^" + name + r"\s.*\sw=([0-9.]+)u l=([0-9.]+)u\s", bench, re.M)
    assert len(found) == 1, f"{BENCH} holds {len(found)} lines of {name}"
    width, drawn = map(float, found[0])
    assert drawn == length, f"{name} has l={drawn}u, not the record's {length}u"
    return width


def test_bias_headroom_of_input_cascode_at_50n(tmp_path):
    # In weak inversion the stacked diodes put X1 below IN by (n ln k_mir + ln k_cas) UT.
    record = reference_record()
    bench = bench_text()
    mirror = bias_width(bench, "XBmir", record.l) / (record.w * record.fingers)
    cascode = (bias_width(bench, "XBcas", record.cas_l)
               / (record.cas_w * record.cascode_fingers))
    temperature = entry("corner", "tt")["temp"]
    thermal_mv = BOLTZMANN * (temperature + 273.15) / CHARGE * 1000
    hand = thermal_mv * (SLOPE * math.log(mirror) + math.log(cascode))

    # bench at 50 nA, printing IN and X1 after its first operating point
    bench, count = re.subn(r"^\.param\s+iin\s*=.*$", ".param iin = 50n", bench, flags=re.M)
    assert count == 1
    probes = ('let headroom_mv = (v(in) - v(xdut.x1)) * 1000\n'
              'echo "headroom_mv = $&headroom_mv"\n')
    bench, count = re.subn(r"^echo \"error_pct = .*\n", lambda found: found.group(0) + probes,
                           bench, flags=re.M)
    assert count == 1
    simulated = run_typical(reference_netlist(), tmp_path / "run", bench,
                            FIGURES + ("headroom_mv",))["headroom_mv"]
    print(f"\nIN - X1 at 50 nA: sim = {simulated:.1f} mV, hand = {hand:.1f} mV")
    assert abs(simulated - hand) <= 0.25 * hand
