# ============================================================================
# test_comparator_review.py : failing cases of the comparator's review
# ============================================================================

import pytest

from mekal import sweep
from mekal.circuits import rect_comparator
from mekal.measure import spice

from conftest import ROOT

SWEEP = ROOT / "designs" / "rectifier" / "sweep.toml"

# current that the comparator may draw while its output crosses, at most ten
# times its settled current, because the power row leaves 2.2 uA a channel
PEAK_UA = 5.0

# offset that a step from full steering may add to a slow ramp's trip point
STEP_MV = 5.0


def netlist():
    # not an assertion, which would count as the listed miss
    found = [r for kind, r in sweep.load(SWEEP) if kind == "rect_comparator"]
    if len(found) != 1:
        raise RuntimeError(f"{SWEEP} holds {len(found)} rect_comparator records")
    return rect_comparator.netlist(found[0])


def run(bench, folder, corner, temperature, vdd, names, res):
    return spice.run_bench(bench, netlist(), folder, corner=corner, temperature=temperature,
                           vdd=vdd, names=names, sections=(("cornerRES.lib", res),))


# ----------------------------------------------------------------------------
# F1: current while the output crosses at 3.3 V
# ----------------------------------------------------------------------------

TRIP = """trip current bench
* INN at the supply; INP swept through the trip in 0.5 uV steps; the most
* current drawn from VDD over the sweep, in uA.
Vsup  vdd  0    {vdd}
Vinn  inn  0    {vdd}
Vd    inp  inn  0
Xdut  inp inn out vdd 0 rect_comparator
.option itl1=500 rshunt=1e14
.control
dc Vd -0.1m 0.1m 0.5u
let drawn = -i(Vsup) * 1e6
let peak_ua = vecmax(drawn)
echo "peak_ua = $&peak_ua"
.endc
"""


@pytest.mark.parametrize("corner, temperature, res", [("mos_tt", 27, "res_typ"),
                                                       ("mos_ff", 125, "res_bcs")],
                         ids=["tt", "ff_hot"])
def test_trip_current_at_3v3(corner, temperature, res, tmp_path):
    peak = run(TRIP, tmp_path / "run", corner, temperature, 3.3, ("peak_ua",), res)["peak_ua"]
    print(f"\npeak current through the trip at {corner}, 3.3 V: {peak:.2f} uA")
    assert peak <= PEAK_UA


# ----------------------------------------------------------------------------
# F2: trip after a step from full steering
# ----------------------------------------------------------------------------

STEP = """step bench
* INP steps from 0 V to 15 mV below INN in 1 us and then ramps at 1.5 mV/us;
* the trip is INP - INN where OUT crosses half the supply, in mV.
Vsup  vdd  0    {vdd}
Vinn  inn  0    {vdd}
Vp    inp  0    PWL(0 0 10u 0 11u {vdd - 15m} 31u {vdd + 15m})
Bmid  mid  0    V = v(out) - v(vdd) / 2
Bd    d    0    V = v(inp) - v(inn)
Xdut  inp inn out vdd 0 rect_comparator
.option itl1=500 rshunt=1e14
.control
tran 5n 31u 0 20n
meas tran at when v(mid)=0 rise=1 from=11u
meas tran vd find v(d) at=$&at
let trip_mv = vd * 1000
echo "trip_mv = $&trip_mv"
.endc
"""


def test_trip_after_a_step_from_zero(tmp_path):
    trip = run(STEP, tmp_path / "run", "mos_ss", -40, 1.2, ("trip_mv",), "res_wcs")["trip_mv"]
    print(f"\ntrip after a step from 0 V at ss_cold, 1.2 V: {trip:.2f} mV")
    assert trip <= STEP_MV
