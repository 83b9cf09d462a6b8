# ============================================================================
# test_channel_benches.py : channel benches against behavioural stand-ins
# ============================================================================

import math
import os
import re

import pytest

from mekal.measure import ron, spice
from mekal.measure.offset import spice_number

from rectifier_corners import typical

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches", "rect_channel")
CASES   = os.path.join(ROOT, "tests", "cases", "channel")

# values of the stand-in's subcircuit line, which every run writes in full
STAND_IN = {
    "vos":        0.0,
    "tcmp":       0.5e-6,
    "tdrive":     0.0,
    "tblank":     20e-6,
    "ron":        1.2e3,
    "roff":       1e12,
    "varm":       0.5,
    "ibase":      600e-9,
    "iarm":       150e-9,
    "icmp":       250e-9,
    "iblank":     100e-9,
    "blanking":   1,
    "feedback":   1,
    "levelclear": 1,
    "guarded":    1,
    "holdoff":    1,
    "start_on":   0,
}

# figures printed once; quiescent prints iq_ua for each state, read from the log
FIGURES = {
    "quiescent": ("vp_ua_on", "vrect_minus_vss_na_off"),
    "sequence":  ("switch_on_count", "zc_rise_count", "zc_fall_count",
                  "blank_us", "turn_on_us", "driver_us"),
    "holdoff":   ("vp_low_ua",),
}

# counts of a correct channel, as the sequence deck gives them
COUNTS = {"switch_on_count": 4, "zc_rise_count": 4, "zc_fall_count": 4}

# A stand-in's edges fall on steps of at most 50 ns, and the blanking timer's
# threshold is 1 mV wide on a ramp of 0.5 V, which moved a planted 20 us by 70 ns.
BLANK_TOLERANCE   = 0.01
EDGE_TOLERANCE    = 0.02
DRIVER_TOLERANCE  = 0.02
EDGE_FLOOR_US     = 0.01
CURRENT_TOLERANCE = 0.001

# the reference switch, one finger, and its on-current against the switch table
KIT_SWITCH_W      = 3.895
KIT_SWITCH_L      = 0.4
TABLE_TOLERANCE   = 0.1


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


def bench_text(bench):
    with open(os.path.join(BENCHES, f"{bench}.sp")) as stream:
        return stream.read()


def deck_param(bench, name):
    """Value of a deck's own .param line, in SPICE units."""
    found = re.findall(r"^\.param\s+" + name + r"\s*=\s*(\S+)\s*$", bench_text(bench), re.M)
    assert len(found) == 1, f"{bench}.sp holds {len(found)} .param lines of {name}"
    return spice_number(found[0])


def ramp_rate(vdd):
    """The sequence deck's ramp of VP near VRECT, in V/s."""
    found = re.findall(r"^\.param\s+slope\s*=\s*\{([0-9.eE+-]+)\s*\*\s*vdd\}\s*$",
                       bench_text("sequence"), re.M)
    assert len(found) == 1, f"sequence.sp holds {len(found)} .param lines of slope"
    return float(found[0]) * vdd


def case_text(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def stand_in(**changes):
    """Stand-in netlist with every value of its subcircuit line replaced."""
    text = case_text("stand_in.spice")
    for name, value in dict(STAND_IN, **changes).items():
        text, count = re.subn(r"(?<=[\s+])" + name + r"=\S+", f"{name}={value!r}", text)
        assert count == 1, f"stand_in.spice sets {name} {count} times"
    return text


def kit_switch(**changes):
    """Stand-in whose switch is a kit hv PMOS with its dummies, gate driven ideally."""
    lines = stand_in(**changes).splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith("Bsw ")]
    assert len(found) == 1
    size = f"w={KIT_SWITCH_W}u l={KIT_SWITCH_L}u ng=1 m=1"
    lines[found[0]:found[0] + 1] = [
        f"XM    VP    gate  VRECT VRECT sg13_hv_pmos {size}",
        f"XD1   VP    VRECT VP    VRECT sg13_hv_pmos {size}",
        f"XD2   VRECT VRECT VRECT VRECT sg13_hv_pmos {size}",
    ]
    return "\n".join(lines) + "\n"


def run(bench, netlist, folder, vdd=None, names=None):
    corner = typical()
    return spice.run_bench(bench_text(bench), netlist, folder,
                           corner=f"mos_{corner['process']}", temperature=corner["temp"],
                           vdd=corner["vdd"] if vdd is None else vdd,
                           names=FIGURES[bench] if names is None else names)


def printed(folder, name):
    """Every value printed under a name, in the order printed."""
    with open(os.path.join(folder, "ngspice.log")) as stream:
        found = re.findall(r"^\s*" + name + r"\s*=(.*)$", stream.read(), re.M)
    return [float(value) for value in found]


def near(measured, expected, relative, floor=0.0):
    return abs(measured - expected) <= relative * abs(expected) + floor


# ----------------------------------------------------------------------------
# Hand figures of the stand-in
# ----------------------------------------------------------------------------


def quiescent_hand(values, vdd):
    """iq_ua per state, vp_ua_on and vrect_minus_vss_na_off."""
    offset = deck_param("quiescent", "offset")
    states = [values["ibase"] + values["iarm"], values["ibase"], values["ibase"] + values["icmp"]]
    return ([current * 1e6 for current in states],
            (offset / values["ron"] + offset / values["roff"]) * 1e6,
            vdd / values["roff"] * 1e9)


def turn_on_hand(values, vdd):
    """The comparator trips at vos on the ramp and its lag adds tcmp."""
    return (values["vos"] / ramp_rate(vdd) + values["tcmp"]) * 1e6


def driver_hand(values):
    """From cmp at a tenth of its swing to the gate at a tenth of VRECT.

    The comparator's lag crosses a tenth of its swing log2(10/9) of tcmp after
    the step and half of it, where the latch is set, at tcmp; the gate then
    takes tdrive.
    """
    return (values["tcmp"] * (1 - math.log2(10 / 9)) + values["tdrive"]) * 1e6


# ----------------------------------------------------------------------------
# Quiescent
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("vdd, changes", [
    (3.3, {}),
    (1.2, {"ibase": 400e-9, "iarm": 500e-9, "icmp": 50e-9, "iblank": 2e-6,
           "tblank": 40e-6, "start_on": 1}),
], ids=["3v3_on_draws_most", "1v2_low_draws_most_latch_on_at_start"])
def test_quiescent_reads_each_state(vdd, changes, tmp_path):
    # the second case also starts with the latch on and VP low, and draws
    # 2 uA through the longest blanking time, which the windows must miss
    values = dict(STAND_IN, **changes)
    folder = tmp_path / "run"
    figures = run("quiescent", stand_in(**changes), folder, vdd=vdd)
    states = printed(folder, "iq_ua")

    hand_states, hand_on, hand_leak = quiescent_hand(values, vdd)
    print(f"\nquiescent at {vdd} V: sim {states} {figures}, "
          f"hand {hand_states} {hand_on} {hand_leak}")
    assert len(states) == 3
    for measured, expected in zip(states, hand_states):
        assert near(measured, expected, CURRENT_TOLERANCE)
    assert near(figures["vp_ua_on"], hand_on, CURRENT_TOLERANCE)
    assert near(figures["vrect_minus_vss_na_off"], hand_leak, CURRENT_TOLERANCE)


def test_quiescent_shows_the_switch_on_with_vp_low(tmp_path):
    # no hold-off, and the latch on at the start: VRECT feeds VP through ron
    vdd = typical()["vdd"]
    folder = tmp_path / "run"
    figures = run("quiescent", stand_in(holdoff=0, start_on=1), folder)
    states = printed(folder, "iq_ua")
    print(f"\nquiescent with the switch on at VP = 0 V: {states} {figures}")
    # The stand-in's armed node starts at its keeper's midpoint, because the
    # operating point sets and clears it at once, so whether it re-arms later
    # depends on the integration; the state 50 mV above VRECT is not judged.
    assert near(figures["vrect_minus_vss_na_off"], vdd / STAND_IN["ron"] * 1e9, CURRENT_TOLERANCE)
    with open(folder / "ngspice.log") as stream:
        assert "the switch conducts with VP 50 mV below VRECT" in stream.read()
    assert states[0] == pytest.approx(0.75, rel=CURRENT_TOLERANCE)


@pytest.mark.parametrize("scale, shown", [(0.95, True), (1.05, False)],
                         ids=["just_conducting", "just_too_weak"])
def test_quiescent_switch_test_at_its_threshold(scale, shown, tmp_path):
    # a switch of 1 / gsw passes exactly the threshold current at either level
    folder = tmp_path / "run"
    figures = run("quiescent", stand_in(ron=scale / deck_param("quiescent", "gsw")), folder)
    states = printed(folder, "iq_ua")
    print(f"\nquiescent with ron {scale} / gsw: {states} {figures}")
    assert len(states) == (3 if shown else 2)


@pytest.mark.parametrize("scale, shown", [(0.95, False), (1.05, True)],
                         ids=["just_leaking", "just_off"])
def test_quiescent_off_test_at_its_threshold(scale, shown, tmp_path):
    # a switch of roff = 1 / gsw leaks exactly the threshold current 50 mV below
    # VRECT, so the state is printed only for an roff above it
    folder = tmp_path / "run"
    run("quiescent", stand_in(roff=scale / deck_param("quiescent", "gsw")), folder)
    states = printed(folder, "iq_ua")
    print(f"\nquiescent with roff {scale} / gsw: {states}")
    assert len(states) == (3 if shown else 2)
    with open(folder / "ngspice.log") as stream:
        said = "the switch conducts with VP 50 mV below VRECT" in stream.read()
    assert said != shown


def stuck(high):
    text, count = re.subn(r"\bhigh=0\b", f"high={high}", case_text("stuck.spice"))
    assert count == 1
    return text


@pytest.mark.parametrize("high", [0, 1], ids=["stuck_off", "stuck_on"])
def test_quiescent_stuck_switch_leaves_its_state_out(high, tmp_path):
    vdd = typical()["vdd"]
    offset = deck_param("quiescent", "offset")
    folder = tmp_path / "run"
    figures = run("quiescent", stuck(high), folder)
    states = printed(folder, "iq_ua")
    print(f"\nquiescent, stuck {'on' if high else 'off'}: {states} {figures}")
    assert states == pytest.approx([0.5, 0.5], rel=CURRENT_TOLERANCE)
    if high:
        assert figures["vrect_minus_vss_na_off"] > vdd / 1.2e3 * 1e9 * 0.99
    else:
        assert abs(figures["vp_ua_on"]) < offset * deck_param("quiescent", "gsw") * 1e6


# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("vdd, changes", [
    (3.3, {}),
    (1.2, {"tblank": 40e-6, "vos": 1e-3, "tcmp": 0.8e-6, "tdrive": 0.3e-6}),
    (1.2, {"tblank": 10e-6, "vos": -2e-3, "tcmp": 0.2e-6, "tdrive": 0.05e-6}),
], ids=["3v3_typical", "1v2_longest_blanking_late", "1v2_shortest_blanking_early"])
def test_sequence_reads_the_planted_channel(vdd, changes, tmp_path):
    # the early case turns on 1.1 us before VP crosses VRECT, with reverse
    # current, so the switch reading must hold across the zero of the current
    values = dict(STAND_IN, **changes)
    figures = run("sequence", stand_in(**changes), tmp_path / "run", vdd=vdd)

    turn_on = turn_on_hand(values, vdd)
    driver = driver_hand(values)
    print(f"\nsequence at {vdd} V {changes}: sim {figures}, hand blank {values['tblank'] * 1e6} "
          f"turn_on {turn_on:.4f} us driver {driver:.4f} us")
    for name, count in COUNTS.items():
        assert figures[name] == count, name
    assert near(figures["blank_us"], values["tblank"] * 1e6, BLANK_TOLERANCE)
    assert near(figures["turn_on_us"], turn_on, EDGE_TOLERANCE, EDGE_FLOOR_US)
    assert near(figures["driver_us"], driver, DRIVER_TOLERANCE)


def dip_hand(vdd):
    """Time from a turn-on at tcmp after tx3 to VP crossing VRECT in the dip, plus tcmp."""
    rise = 5e-6 * ramp_rate(vdd)
    return (5e-6 + 0.2e-6 * rise / (rise + 0.05)) * 1e6


@pytest.mark.parametrize("changes, expected", [
    # the dip 5 us after turn-on ends the conduction, and counts stay the same
    ({"blanking": 0}, dict(COUNTS)),
    # the switch follows the comparator: one more turn-on and ZC edge pair
    # for the dip of cycle 1, the rise of cycle 2 and the chatter of cycle 3,
    # per channel
    ({"feedback": 0}, {"switch_on_count": 10, "zc_rise_count": 10, "zc_fall_count": 10}),
    # Xs2 starts with ZC high and keeps it, so its first fall and rise are lost
    ({"levelclear": 0}, {"switch_on_count": 4, "zc_rise_count": 3, "zc_fall_count": 3}),
    # every conduction ends with ZCO high, so the clear wins every set, and
    # only the falls that need no rise first remain
    ({"guarded": 0}, {"switch_on_count": 4, "zc_rise_count": 0, "zc_fall_count": 2}),
    # the switch stays on with VP at 0 V until the blanking time ends
    ({"holdoff": 0}, dict(COUNTS)),
], ids=["no_blanking", "open_feedback", "no_level_clear", "clear_races_set", "no_holdoff"])
def test_sequence_catches_each_fault(changes, expected, tmp_path):
    vdd = typical()["vdd"]
    figures = run("sequence", stand_in(**changes), tmp_path / "run")
    print(f"\nsequence with {changes}: {figures}")
    for name, count in expected.items():
        assert figures[name] == count, name

    if "blanking" in changes or "feedback" in changes:
        assert near(figures["blank_us"], dip_hand(vdd), BLANK_TOLERANCE)
    else:
        assert near(figures["blank_us"], STAND_IN["tblank"] * 1e6, BLANK_TOLERANCE)


# ----------------------------------------------------------------------------
# Hold-off
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("vdd", [3.3, 1.2], ids=["3v3", "1v2"])
def test_holdoff_reads_the_leakage_of_a_switch_held_off(vdd, tmp_path):
    figures = run("holdoff", stand_in(), tmp_path / "run", vdd=vdd)
    print(f"\nholdoff at {vdd} V: {figures}")
    assert near(figures["vp_low_ua"], vdd / STAND_IN["roff"] * 1e6, 0, 1e-5)


def test_holdoff_reads_a_switch_left_on(tmp_path):
    # the switch stays on with VP at 0 V until the blanking time ends
    vdd = typical()["vdd"]
    figures = run("holdoff", stand_in(holdoff=0), tmp_path / "run")
    print(f"\nholdoff without the hold-off: {figures}")
    assert near(figures["vp_low_ua"], vdd / STAND_IN["ron"] * 1e6, CURRENT_TOLERANCE)


@pytest.mark.parametrize("scale, shown", [(0.95, True), (1.05, False)],
                         ids=["just_conducting", "just_too_weak"])
def test_holdoff_switch_test_at_its_threshold(scale, shown, tmp_path):
    # the switch test reads the current into VP 4.5 us after the crossing, so
    # a switch of 1 / gsw passes exactly the threshold current then
    folder = tmp_path / "run"
    netlist = stand_in(ron=scale / deck_param("holdoff", "gsw"))
    if shown:
        figures = run("holdoff", netlist, folder)
        print(f"\nholdoff with ron {scale} / gsw: {figures}")
    else:
        with pytest.raises(spice.MeasureError):
            run("holdoff", netlist, folder)
        with open(folder / "ngspice.log") as stream:
            assert "the switch did not turn on before VP fell" in stream.read()


@pytest.mark.parametrize("high", [0, 1], ids=["stuck_off", "stuck_on"])
def test_holdoff_stuck_switch(high, tmp_path):
    # a switch that never turns on gives no figure, one stuck on a large one
    vdd = typical()["vdd"]
    folder = tmp_path / "run"
    if high:
        figures = run("holdoff", stuck(high), folder)
        assert figures["vp_low_ua"] > vdd / 1.2e3 * 1e6 * 0.99
    else:
        with pytest.raises(spice.MeasureError):
            run("holdoff", stuck(high), folder)


@pytest.mark.parametrize("scale, shown", [(0.5, True), (2.0, False)],
                         ids=["twice_the_threshold", "half_the_threshold"])
def test_sequence_switch_test_at_its_threshold(scale, shown, tmp_path):
    # A switch of ron = 1 / gsw passes the threshold current at any VP - VRECT.
    # The reading's reset is 10 nA wide, which at 20 mV across is 5 % of that
    # current, so a switch within 10 % of it flickers. One twice as strong
    # reads on, and one half as strong never does.
    netlist = stand_in(ron=scale / deck_param("sequence", "gsw"))
    folder = tmp_path / "run"
    if shown:
        figures = run("sequence", netlist, folder)
        print(f"\nsequence with ron {scale} / gsw: {figures}")
        for name, count in COUNTS.items():
            assert figures[name] == count, name
    else:
        with pytest.raises(spice.MeasureError):
            run("sequence", netlist, folder)
        assert printed(folder, "switch_on_count") == [0]


@pytest.mark.parametrize("high", [0, 1], ids=["stuck_off", "stuck_on"])
def test_sequence_stuck_switch_gives_no_figure(high, tmp_path):
    with pytest.raises(spice.MeasureError):
        run("sequence", stuck(high), tmp_path / "run")


# ----------------------------------------------------------------------------
# Kit switch
# ----------------------------------------------------------------------------


def test_benches_read_a_kit_switch(tmp_path):
    # the reference switch's width, whose capacitances the VP source charges
    netlist = kit_switch()
    quiescent = run("quiescent", netlist, tmp_path / "quiescent")
    sequence = run("sequence", netlist, tmp_path / "sequence")
    print(f"\nkit switch: {quiescent} {sequence}")

    corner = typical()
    offset_mv = deck_param("quiescent", "offset") * 1e3
    table_ua = ron.load().current_per_um("p", KIT_SWITCH_L, corner["name"], corner["vdd"],
                                         offset_mv) * KIT_SWITCH_W
    print(f"switch table at {offset_mv:g} mV: {table_ua:.3f} uA")
    assert near(quiescent["vp_ua_on"], table_ua, TABLE_TOLERANCE)
    assert abs(quiescent["vrect_minus_vss_na_off"]) < 1.0
    for name, count in COUNTS.items():
        assert sequence[name] == count, name
    assert near(sequence["blank_us"], STAND_IN["tblank"] * 1e6, BLANK_TOLERANCE)
    assert near(sequence["turn_on_us"], turn_on_hand(STAND_IN, typical()["vdd"]),
                EDGE_TOLERANCE, EDGE_FLOOR_US)


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_garbled_netlist_fails(bench, tmp_path):
    with pytest.raises(spice.MeasureError):
        run(bench, case_text("garbled.spice"), tmp_path / "run", names=())


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_missing_cell_fails(bench, tmp_path):
    with pytest.raises(spice.MeasureError):
        run(bench, "* no subcircuit\n", tmp_path / "run", names=())
