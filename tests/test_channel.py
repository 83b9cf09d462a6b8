# ============================================================================
# test_channel.py : the latch and channel records, netlists and hand checks
# ============================================================================

import dataclasses
import os
import re
import shutil
import subprocess
import sys

import pytest

from mekal import sweep, tech
from mekal.circuits import rect_channel, rect_latch
from mekal.measure import spice

from conftest import ROOT
from rectifier_corners import typical

SWEEP   = ROOT / "designs" / "rectifier" / "sweep.toml"
BENCHES = ROOT / "benches" / "rect_channel"
CASES   = ROOT / "tests" / "cases" / "channel"

# kit elements that a signed-off cell may hold
KIT_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "cap_cmim"}

# sign-off's own options for the rectifier's benches
OPTIONS = ".option itl1=500 rshunt=1e14"

# a blanking time within this share of R times C; the timer's trip lags
HAND_BLANK_TOLERANCE = 0.2

# the quiescent figure at VP = 0 V within this share of its parts
PARTS_TOLERANCE = 0.02

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------


def records():
    return {record.name: (kind, record) for kind, record in sweep.load(SWEEP)}


def latch_fields(**changes):
    kind, record = records()["rect_latch"]
    values = {field.name: getattr(record, field.name) for field in dataclasses.fields(record)}
    values.update(changes)
    return values


def test_sweep_holds_the_channel():
    found = records()
    assert found["rect_latch"][0] == "rect_latch"
    kind, channel = found["rect_channel"]
    assert kind == "rect_channel"
    assert channel.comparator is found["rect_comparator"][1]
    assert channel.latch is found["rect_latch"][1]
    assert channel.switch.name == "rect_channel_switch"


@pytest.mark.parametrize("field, value, says", [
    ("timer_cap_w", tech.rule("MIM.a") - 0.005, "MIM.a"),
    ("timer_cap_l", tech.rule("MIM.a") - 0.005, "MIM.a"),
    ("resistor_w", tech.rule("Rhi.a") - 0.005, "Rhi.a"),
    ("timer_resistor_l", 0.495, "shorter than the resistors' width"),
    ("reference_ratio", 1, "ratio of 2 or more"),
    ("logic_n_l", 0.445, "least L of sg13_hv_nmos"),
    ("logic_p_w", 0.295, "least W of sg13_hv_pmos"),
    ("detector_source_w", 0.295, "least W of sg13_hv_pmos"),
])
def test_latch_refuses_a_record_just_past_a_limit(field, value, says):
    with pytest.raises(tech.RuleError, match=re.escape(says)):
        rect_latch.RectLatch(**latch_fields(**{field: value}))


def test_latch_copies_take_the_reference_length():
    record = rect_latch.RectLatch(**latch_fields(reference_p_l=10.0))
    assert record.size("detector_source").endswith("l=10u")
    assert record.size("timer_source").endswith("l=10u")


def sweep_text(channel):
    text = (SWEEP).read_text()
    start = text.index("[[rect_channel]]")
    return text[:start] + channel


CHANNEL = """[[rect_channel]]
name               = "rect_channel"
comparator         = {comparator}
latch              = "rect_latch"
switch_current_ma  = {current}
switch_drop_min_mv = 50
switch_drop_max_mv = 250
switch_l           = 0.4
"""


@pytest.mark.parametrize("comparator, current, says", [
    ('"no_such_comparator"', '{"1.2" = 0.0332}', "no rect_comparator record named"),
    ("3", '{"1.2" = 0.0332}', "is not the name of a rect_comparator record"),
    ('"rect_comparator"', '{"1.2" = "lots"}', "switch_current_ma"),
])
def test_channel_refuses_a_bad_record(comparator, current, says, tmp_path):
    path = tmp_path / "sweep.toml"
    path.write_text(sweep_text(CHANNEL.format(comparator=comparator, current=current)))
    with pytest.raises(sweep.SweepError, match=re.escape(says)):
        sweep.load(path)


def test_channel_refuses_a_reference_written_after_it(tmp_path):
    text = SWEEP.read_text()
    start = text.index("[[rect_channel]]")
    latch = text.index("[[rect_latch]]")
    moved = text[:latch] + text[start:] + "\n" + text[latch:start]
    path = tmp_path / "sweep.toml"
    path.write_text(moved)
    with pytest.raises(sweep.SweepError, match="no rect_latch record named rect_latch"):
        sweep.load(path)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------


def channel_netlist():
    kind, channel = records()["rect_channel"]
    return rect_channel.netlist(channel)


def test_channel_netlist_holds_only_kit_devices():
    text = channel_netlist()
    defined = set(re.findall(r"^\.subckt\s+(\S+)", text, re.M))
    seen = set()
    for line in text.splitlines():
        if not line.strip() or line.startswith(("*", ".", "+")):
            continue
        assert line[0] in "Xx", f"not a subcircuit or kit device: {line}"
        words = [word for word in line.split() if "=" not in word]
        model = words[-1]
        assert model in KIT_MODELS or model in defined, line
        seen.add(model)
    assert {"rect_comparator", "rect_latch", "rect_channel_switch"} <= seen
    assert {"rhigh", "cap_cmim"} <= seen


def test_channel_ports_follow_the_plan():
    text = channel_netlist()
    assert re.search(r"^\.subckt rect_channel VP VRECT ZC ZCO VSS$", text, re.M)
    assert re.search(r"^\.subckt rect_latch CMP VP ZCO ZC GATE VDD VSS$", text, re.M)


# ----------------------------------------------------------------------------
# Hand checks
# ----------------------------------------------------------------------------


def corner_sections(corner):
    return (("cornerRES.lib", f"res_{corner['res']}"), ("cornerCAP.lib", f"cap_{corner['cap']}"))


def run(deck, netlist, folder, vdd, names):
    corner = typical()
    text = deck.read_text()
    title, body = text.split("\n", 1)
    return spice.run_bench(f"{title}\n{OPTIONS}\n{body}", netlist, folder,
                           corner=f"mos_{corner['process']}", temperature=corner["temp"],
                           vdd=vdd, names=names, sections=corner_sections(corner))


def latch_netlist():
    kind, latch = records()["rect_latch"]
    return rect_latch.netlist(latch)


def passives(tmp_path):
    kind, latch = records()["rect_latch"]
    text = (CASES / "passives.sp").read_text()
    for name, value in (("rl", latch.timer_resistor_l), ("rw", latch.resistor_w),
                        ("cw", latch.timer_cap_w), ("cl", latch.timer_cap_l)):
        text, count = re.subn(r"^\.param " + name + r" = \S+$", f".param {name} = {value}u",
                              text, flags=re.M)
        assert count == 1
    deck = tmp_path / "passives.sp"
    deck.write_text(text)
    return run(deck, "* no subcircuit\n", tmp_path / "passives", typical()["vdd"],
               ("resistor_mohm", "capacitor_pf"))


@pytest.mark.parametrize("vdd", [1.2, 3.3])
def test_blanking_time_against_r_times_c(vdd, tmp_path):
    # C V(t) / I, with the charging current I = C dV(c)/dt and the threshold
    # V(t) both read from the run; R C is printed beside it
    parts = passives(tmp_path)
    figures = run(CASES / "blanking.sp", latch_netlist(), tmp_path / "blanking", vdd,
                  ("blank_us", "threshold_v", "charge_v_per_us"))
    capacitor = parts["capacitor_pf"] * 1e-12
    current = capacitor * figures["charge_v_per_us"] * 1e6
    hand_us = capacitor * figures["threshold_v"] / current * 1e6
    print(f"\nblanking at {vdd} V: {figures['blank_us']:.3f} us; hand {hand_us:.3f} us from "
          f"threshold {figures['threshold_v']:.4f} V and charging current "
          f"{current * 1e9:.3f} nA into {parts['capacitor_pf']:.4f} pF; R C "
          f"{parts['resistor_mohm'] * parts['capacitor_pf']:.3f} us")
    assert abs(figures["blank_us"] / hand_us - 1) <= HAND_BLANK_TOLERANCE


def test_quiescent_at_vp_low_against_its_parts(tmp_path):
    vdd = 3.3
    kind, channel = records()["rect_channel"]
    parts = run(CASES / "parts.sp", rect_channel.netlist(channel), tmp_path / "parts", vdd,
                ("comparator_ua", "latch_ua"))
    figures = run(BENCHES / "quiescent.sp", rect_channel.netlist(channel), tmp_path / "bench",
                  vdd, ("vp_ua_on", "vrect_minus_vss_na_off"))
    with open(tmp_path / "bench" / "ngspice.log") as stream:
        states = [float(value) for value in re.findall(r"^iq_ua = (\S+)$", stream.read(), re.M)]
    hand = parts["comparator_ua"] + parts["latch_ua"]
    print(f"\nquiescent at VP = 0 V: {states[0]:.5f} uA; parts {parts['comparator_ua']:.5f} + "
          f"{parts['latch_ua']:.5f} = {hand:.5f} uA; every state {states}; {figures}")
    assert len(states) == 3
    assert abs(states[0] / hand - 1) <= PARTS_TOLERANCE


# ----------------------------------------------------------------------------
# Planted fault
# ----------------------------------------------------------------------------


OPEN_FEEDBACK = ("switch_on_count", "zc_rise_count")

# turn-ons and ZC rises of a correct channel in the open-feedback deck, and
# the turn-ons with the armed latch's feedback open: cycles 1, 2 and 3 and the
# chatter
CORRECT_COUNT = 2
FAULTED_COUNT = 4


def open_feedback_run(netlist, folder):
    """The short open-feedback deck at tt and 1.2 V."""
    return run(CASES / "open_feedback.sp", netlist, folder, 1.2, OPEN_FEEDBACK)


@pytest.fixture(scope="module")
def open_feedback(tmp_path_factory):
    """The open-feedback deck on a copy whose armed latch has its feedback open."""
    folder = tmp_path_factory.mktemp("fault")
    for name in ("mekal", "designs"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", folder)
    with open(ROOT / "tests" / "faults" / "latch_feedback_open.patch", "rb") as stream:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=folder, stdin=stream, check=True)
    environment = dict(os.environ, PYTHONPATH=str(folder))
    build = subprocess.run([sys.executable, "-m", "mekal.cli", "build",
                            "designs/rectifier/sweep.toml"], cwd=folder, env=environment,
                           capture_output=True, text=True)
    # not assertions, which would count as the listed miss
    if build.returncode != 0:
        raise RuntimeError(f"the patched copy did not build: {build.stderr}")
    netlist = (folder / "build" / "spice" / "rect_channel.spice").read_text()
    if "deliberate test bug" not in netlist:
        raise RuntimeError("the patched copy's netlist holds no planted fault")
    return open_feedback_run(netlist, folder / "run")


def test_open_feedback_deck_counts_a_correct_channel(tmp_path):
    kind, channel = records()["rect_channel"]
    figures = open_feedback_run(rect_channel.netlist(channel), tmp_path / "run")
    print(f"\ncorrect channel: {figures}")
    assert figures == {name: CORRECT_COUNT for name in OPEN_FEEDBACK}


def test_open_feedback_conducts_again(open_feedback):
    # cycle 2's rise and the chatter turn the channel on again
    print(f"\nopen feedback: {open_feedback}")
    assert open_feedback["switch_on_count"] == FAULTED_COUNT


def test_open_feedback_passes_chatter_to_zc(open_feedback):
    # more than one ZC rise in a cycle
    print(f"\nopen feedback: {open_feedback}")
    assert open_feedback["zc_rise_count"] > CORRECT_COUNT
