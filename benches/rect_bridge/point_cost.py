#!/usr/bin/env python3
# ============================================================================
# point_cost.py : seconds of one time point of two channels
# ============================================================================

import re
import sys
import tempfile
import tomllib
from pathlib import Path

from mekal import sweep
from mekal.circuits import rect_channel
from mekal.measure import spice

ROOT   = Path(__file__).resolve().parents[2]
DECK   = ROOT / "benches" / "rect_bridge" / "point_cost.sp"
SWEEP  = ROOT / "designs" / "rectifier" / "sweep.toml"
CONFIG = ROOT / "signoff" / "rectifier.toml"

VDD      = 1.2
SECTIONS = (("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"))
SECONDS  = re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)\s*$", re.M)


def main():
    channels = [record for kind, record in sweep.load(SWEEP) if kind == "rect_channel"]
    if len(channels) != 1:
        print(f"point_cost: {SWEEP} holds {len(channels)} rect_channel records", file=sys.stderr)
        return 1
    with open(CONFIG, "rb") as stream:
        options = tomllib.load(stream)["spice"]["options"]
    title, body = DECK.read_text().split("\n", 1)
    with tempfile.TemporaryDirectory() as folder:
        try:
            figures = spice.run_bench(f"{title}\n.option {options}\n{body}",
                                      rect_channel.netlist(channels[0]), folder,
                                      corner="mos_tt", temperature=27, vdd=VDD,
                                      names=("points",), sections=SECTIONS)
        except spice.MeasureError as error:
            print(f"point_cost: {error}", file=sys.stderr)
            return 1
        log = (Path(folder) / "ngspice.log").read_text()
    found = SECONDS.findall(log)
    if len(found) != 1:
        print(f"point_cost: the log holds {len(found)} transient times", file=sys.stderr)
        return 1
    seconds = float(found[0])
    points = int(figures["points"])
    print(f"two channels at tt, {VDD} V, one period of 10 ms: {points} points in "
          f"{seconds:.1f} s, {seconds / points * 1e3:.2f} ms a point")
    return 0


if __name__ == "__main__":
    sys.exit(main())
