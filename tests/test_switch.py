# ============================================================================
# test_switch.py : switch sizing, record checks and the drop bench
# ============================================================================

import copy
import os
import re
import tomllib

import pytest

from mekal import sweep, tech
from mekal.devices import mos
from mekal.measure import ron, spice
from mekal.primitives import switch
from mekal.primitives.switch import Switch

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH  = os.path.join(ROOT, "benches", "switch", "switch.sp")
CONFIG = os.path.join(ROOT, "signoff", "primitives.toml")
LIMITS = os.path.join(ROOT, "signoff", "primitives.limits.toml")
SWEEP  = os.path.join(ROOT, "designs", "primitives", "sweep.toml")

BASE = dict(name="sw", type="p", current_ma={"1.2": 0.0332, "3.3": 0.0912}, drop_min_mv=50,
            drop_max_mv=250, l=0.4)


def toml(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def reference():
    name = toml(CONFIG)["vars"]["reference_switch"]
    found = [record for kind, record in sweep.load(SWEEP) if record.name == name]
    assert len(found) == 1
    return found[0]


def corners():
    return [(corner["name"], corner["process"], corner["temp"])
            for corner in toml(LIMITS)["corner"]]


def supplies():
    rows = [row for row in toml(LIMITS)["spec"] if row["name"] == "switch_drop"]
    return rows[0]["at"]["vdd"]


# ----------------------------------------------------------------------------
# Sizing of the sweep's switches
# ----------------------------------------------------------------------------


def test_drawn_width_within_bounds(switch_record):
    sizing = switch_record.sizing
    assert sizing.least_um - 1e-6 <= sizing.width <= sizing.most_um + 1e-6
    assert sizing.width == pytest.approx(sizing.fingers * sizing.finger_w)


def test_predicted_drop_in_window(switch_record):
    # every process at -40, 27 and 125 C, beyond the locked corners
    table = ron.load()
    points = table.conditions(switch_record.type, switch_record.l)
    assert len(points) == 30
    for point in points:
        drop = ron.drop_mv(table, switch_record.type, switch_record.l, point.corner,
                           point.vdd, switch_record.sizing.width, switch_record.currents())
        assert switch_record.drop_min_mv <= drop <= switch_record.drop_max_mv, \
            (point.corner, point.vdd, drop)


def test_metal_follows_current(switch_record):
    sizing = switch_record.sizing
    peak = switch_record.peak_ma()
    assert sizing.track_w == tech.centred_width(tech.line_width("Metal2", peak))
    assert sizing.finger_w >= mos.least_w_for_tracks(2, sizing.track_w) - 1e-9
    strip = peak if sizing.fingers == 1 else 2 * peak / sizing.fingers
    assert strip <= tech.LINE_MAX_MA["Metal1"][0] + 1e-9


def test_bounds_by_hand():
    # p at L 0.4 um with 0.0912 mA at 3.3 V: the widest need is ss at 125 C and
    # the narrowest allowance ff at -40 C, two points outside the locked corners
    table = ron.load()
    sizing = Switch(**BASE).sizing
    least = 91.2 / table.current_per_um("p", 0.4, "ss+125", 3.3, 250)
    most = 91.2 / table.current_per_um("p", 0.4, "ff-40", 3.3, 50)
    assert sizing.weakest == ("ss+125", 3.3) and sizing.strongest == ("ff-40", 3.3)
    assert sizing.least_um == pytest.approx(least, rel=1e-9)
    assert sizing.most_um == pytest.approx(most, rel=1e-9)
    assert sizing.width == pytest.approx((least * most) ** 0.5, abs=tech.GRID * sizing.fingers)

    # the locked corners alone would allow a wider switch than ff at -40 C does
    locked = min(91.2 / table.current_per_um("p", 0.4, name, 3.3, 50)
                 for name, _, _ in corners())
    assert locked > most * 1.2


# ----------------------------------------------------------------------------
# Windows that no width meets
# ----------------------------------------------------------------------------


def test_impossible_window_names_both_widths():
    record = dict(BASE, current_ma=0.1, drop_max_mv=150)
    bounds = ron.width_bounds(ron.load(), "p", 0.4, 0.1, 50, 150)
    assert bounds.least_um > bounds.most_um
    with pytest.raises(tech.RuleError) as caught:
        Switch(**record)
    message = str(caught.value)
    assert message.startswith("drop_min_mv, drop_max_mv")
    assert f"at least {bounds.least_um:.2f} um" in message
    assert f"at most {bounds.most_um:.2f} um" in message


def edge_of_window(drop_max):
    """Lower bound in mV at which the two widths meet, by bisection."""
    table = ron.load()
    low, high = 15.0, drop_max - 1.0
    for _ in range(60):
        middle = (low + high) / 2
        bounds = ron.width_bounds(table, "p", 0.5, 0.05, middle, drop_max)
        if bounds.least_um <= bounds.most_um:
            low = middle
        else:
            high = middle
    return low


@pytest.mark.parametrize("step, meets", [(-1.0, True), (1.0, False)])
def test_window_just_past_its_edge(step, meets):
    edge = edge_of_window(300)
    record = dict(BASE, l=0.5, current_ma=0.05, drop_min_mv=round(edge + step, 1),
                  drop_max_mv=300)
    if meets:
        assert Switch(**record).sizing.width > 0
    else:
        with pytest.raises(tech.RuleError, match="no width meets the window"):
            Switch(**record)


# ----------------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------------

REFUSED = {
    "current_text":     (dict(current_ma="high"),               "current_ma"),
    "current_negative": (dict(current_ma=-0.1),                 "current_ma"),
    "current_bool":     (dict(current_ma=True),                 "current_ma"),
    "supply_garbled":   (dict(current_ma={"low": 0.1}),         "current_ma"),
    "supply_missing":   (dict(current_ma={"1.2": 0.1}),         "current_ma"),
    "table_empty":      (dict(current_ma={}),                   "current_ma"),
    "window_reversed":  (dict(drop_min_mv=250, drop_max_mv=50), "current_ma"),
    "window_text":      (dict(drop_min_mv="50"),                "drop_min_mv"),
    "l_uncharted":      (dict(l=0.7),                           "current_ma"),
    "l_off_grid":       (dict(l=0.402),                         "l"),
    "type_unknown":     (dict(type="q"),                        "type"),
    "kit_unknown":      (dict(kit="nokit"),                     "kit"),
    "least_finger":     (dict(type="n", current_ma={"1.2": 0.002, "3.3": 0.005}, l=0.45),
                         "current_ma"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_bad_record_refused(case):
    change, parameter = REFUSED[case]
    with pytest.raises(tech.RuleError) as caught:
        Switch(**dict(BASE, **change))
    assert re.match(rf"{parameter}[:, ]", str(caught.value)), str(caught.value)


def steep_table():
    """A made-up table whose current per um is twice the drop in mV."""
    grid = tuple(float(v) for v in range(10, 410, 10))
    points = tuple(ron.Point("p", 0.4, corner, "tt", 27.0, vdd, tuple(2 * v for v in grid))
                   for corner in ("tt", "ss_cold") for vdd in (1.2, 3.3))
    return ron.Table("steep", grid, 5.0, points)


@pytest.mark.parametrize("current, fingers", [(0.36, 1), (0.361, None)])
def test_strip_current_limit(current, fingers):
    # bounds 0.72 to 3.6 um: the window holds two fingers of 0.7 um at most
    changed = copy.copy(Switch(**BASE))
    object.__setattr__(changed, "current_ma", current)
    if fingers is None:
        with pytest.raises(tech.RuleError, match="on a strip's Metal1"):
            switch.size(changed, steep_table())
    else:
        assert switch.size(changed, steep_table()).fingers == fingers


def test_sweep_file_refuses_impossible_window(tmp_path):
    path = os.path.join(ROOT, "tests", "cases", "switch_impossible.toml")
    with pytest.raises(sweep.SweepError, match="no width meets the window"):
        sweep.load(path)


# ----------------------------------------------------------------------------
# Subcircuit
# ----------------------------------------------------------------------------


def test_template(switch_record):
    text = switch.netlist(switch_record)
    sizing = switch_record.sizing
    device = [line for line in text.splitlines() if line.startswith("XM ")]
    assert device == [f"XM A G B BULK {switch_record.model} w={sizing.width:g}u "
                      f"l={switch_record.l:g}u ng={sizing.fingers} m=1"]
    dummies = [line.split()[1:5] for line in text.splitlines() if line.startswith("XD")]
    strips = switch_record.strips()
    assert dummies == [[strips[0], "BULK", strips[0], "BULK"],
                       [strips[-1], "BULK", strips[-1], "BULK"]]


# ----------------------------------------------------------------------------
# Bench: its current, and the table against a run of the sized switch
# ----------------------------------------------------------------------------


def bench_current(vdd):
    text = open(BENCH).read()
    found = re.findall(r"^\.param ip_per_volt\s*=\s*(\S+)u\s*$", text, re.M)
    assert len(found) == 1, "the bench must give ip_per_volt once, in uA"
    assert re.search(r"^\.param ipath\s*=\s*\{ip_per_volt \* vdd\}\s*$", text, re.M)
    return float(found[0]) * 1e-3 * vdd


@pytest.mark.parametrize("vdd", [1.2, 3.3])
def test_bench_current_is_the_records(vdd):
    currents = reference().currents()
    assert bench_current(vdd) == pytest.approx(currents[vdd], rel=0.005)


@pytest.mark.parametrize("corner, vdd", [("tt", 3.3), ("ss_cold", 1.2)])
def test_table_against_sized_switch(tmp_path, corner, vdd):
    record = reference()
    process, temp = [(p, t) for name, p, t in corners() if name == corner][0]
    figures = spice.run_bench(open(BENCH).read(), switch.netlist(record), tmp_path / "run",
                              corner=f"mos_{process}", temperature=temp, vdd=vdd,
                              names=("drop_mv",))
    predicted = ron.drop_mv(ron.load(), record.type, record.l, corner, vdd,
                            record.sizing.width, record.currents())
    print(f"\n{record.name} at {corner}, {vdd} V: drop_sim = {figures['drop_mv']:.2f} mV, "
          f"drop_table = {predicted:.2f} mV")
    assert figures["drop_mv"] == pytest.approx(predicted, rel=0.05)


def test_extra_supply_with_garbled_current_refused():
    with pytest.raises(tech.RuleError, match="current_ma"):
        Switch(**dict(BASE, current_ma={"1.2": 0.0332, "3.3": 0.0912, "5.0": "x"}))
