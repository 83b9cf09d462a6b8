# ============================================================================
# test_mirror_bench.py : mirror bench figures against the limit and by hand
# ============================================================================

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



def reference_netlist():
    """Subcircuit of the configuration's reference mirror, from its template."""
    with open(CONFIG, "rb") as stream:
        name = tomllib.load(stream)["vars"]["reference_mirror"]
    found = [record for kind, record in sweep.load(SWEEP) if record.name == name]
    assert len(found) == 1, f"{SWEEP} holds {len(found)} records named {name}"
    return current_mirror.netlist(found[0])


def limits():
    with open(LIMITS, "rb") as stream:
        return tomllib.load(stream)


def entry(table, name):
    found = [item for item in limits()[table] if item["name"] == name]
    assert len(found) == 1, f"{LIMITS} holds {len(found)} [[{table}]] named {name}"
    return found[0]


def run_typical(netlist, folder):
    """Figures of the mirror bench at the typical corner."""
    corner = entry("corner", "tt")
    with open(BENCH) as stream:
        bench = stream.read()
    return spice.run_bench(bench, netlist, folder, corner=f"mos_{corner['process']}",
                           temperature=corner["temp"], vdd=corner["vdd"], names=FIGURES)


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

    row = entry("spec", "mirror_ratio")
    print(f"\nmirror_ref at tt: error_pct = {figures['error_pct']:.4f}, "
          f"rout_mohm = {figures['rout_mohm']:.1f}")
    assert row["min"] <= figures["error_pct"] <= row["max"]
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
