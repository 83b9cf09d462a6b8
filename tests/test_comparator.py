# ============================================================================
# test_comparator.py : the comparator's record, netlist and start-up bench
# ============================================================================

import dataclasses
import os
import re

import pytest

from mekal import sweep, tech
from mekal.circuits import rect_comparator
from mekal.circuits.rect_comparator import RectComparator
from mekal.measure import spice

from conftest import ROOT

SWEEP   = ROOT / "designs" / "rectifier" / "sweep.toml"
STARTUP = ROOT / "benches" / "rect_comparator" / "startup.sp"
FIGURES = ("startup_error_pct", "startup_iq_ua")


def record():
    found = [r for kind, r in sweep.load(SWEEP) if kind == "rect_comparator"]
    assert len(found) == 1, f"{SWEEP} holds {len(found)} comparator records"
    return found[0]


def changed(**change):
    return RectComparator(**dict(dataclasses.asdict(record()), **change))


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

REFUSED = {
    "n_w_under":         (dict(tail_w=0.295),              "tail_w"),
    "p_l_under":         (dict(fold_cascode_l=0.395),      "fold_cascode_l"),
    "n_l_under":         (dict(stage2_l=0.445),            "stage2_l"),
    "copy_takes_l":      (dict(reference_n_l=0.445),       "reference_n_l"),
    "off_grid":          (dict(clamp_l=3.001),             "clamp_l"),
    "ratio_one":         (dict(reference_ratio=1),         "reference_ratio"),
    "ratio_not_whole":   (dict(reference_ratio=4.0),       "reference_ratio"),
    "resistor_narrow":   (dict(resistor_w=0.495),          "resistor_w"),
    "resistor_short":    (dict(resistor_l=0.45),           "resistor_l"),
    "pair_odd":          (dict(pair_fingers=3),            "pair_fingers"),
    "load_narrow":       (dict(load_w=1.105),              "load_w"),
    "length_text":       (dict(pair_l="6u"),               "pair_l"),
    "kit_unknown":       (dict(kit="nokit"),               "kit"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_bad_record_refused(case):
    change, parameter = REFUSED[case]
    with pytest.raises(tech.RuleError) as caught:
        changed(**change)
    assert re.match(rf"{parameter}[:, ]", str(caught.value)), str(caught.value)


@pytest.mark.parametrize("change", [
    dict(tail_w=0.3), dict(fold_cascode_l=0.4), dict(stage2_l=0.45),
    dict(reference_ratio=2), dict(resistor_w=0.5, resistor_l=0.5),
], ids=["least_w", "least_p_l", "least_n_l", "least_ratio", "least_resistor"])
def test_least_values_accepted(change):
    changed(**change)


def test_sweep_file_refuses_unknown_parameter(tmp_path):
    text = SWEEP.read_text().replace("stage2_w        = 1.0", "stage2_w = 1.0\nstage3_w = 1.0")
    path = tmp_path / "sweep.toml"
    path.write_text(text)
    with pytest.raises(sweep.SweepError, match="unknown parameter stage3_w"):
        sweep.load(path)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------


def subcircuits(text):
    return re.findall(r"^\.subckt (\S+) (.*)$", text, re.M)


def test_netlist_holds_the_primitives_and_the_cell():
    text = rect_comparator.netlist(record())
    found = dict(subcircuits(text))
    assert list(found) == ["rect_comparator_pair", "rect_comparator_load", "rect_comparator"]
    assert found["rect_comparator"].split() == ["INP", "INN", "OUT", "VDD", "VSS"]
    assert re.search(r"^XPAIR INP +INN +f1 +f2 +tail +VSS +rect_comparator_pair$", text, re.M)
    assert re.search(r"^XLOAD nd +n1 +ncas +VSS +VSS +rect_comparator_load$", text, re.M)


def test_copies_take_their_reference_length():
    text = rect_comparator.netlist(record())
    lengths = dict(re.findall(r"^(X\w+) .* l=([\d.]+)u", text, re.M))
    assert lengths["XT"] == lengths["XR1"] == lengths["XBP1"] == lengths["XSD"]
    assert lengths["XF1"] == lengths["XF2"] == lengths["XRP1"] == lengths["XBN1"]


def test_reference_ratio_sets_the_second_device():
    text = rect_comparator.netlist(changed(reference_ratio=8))
    widths = dict(re.findall(r"^(XR[12]) .* w=([\d.]+)u", text, re.M))
    assert float(widths["XR2"]) == pytest.approx(8 * float(widths["XR1"]))


# ----------------------------------------------------------------------------
# Start-up bench sense
# ----------------------------------------------------------------------------


def run_startup(netlist, folder):
    with open(STARTUP) as stream:
        bench = stream.read()
    corner = "mos_tt"
    return spice.run_bench(bench, netlist, folder, corner=corner, temperature=27, vdd=1.2,
                           names=FIGURES, sections=(("cornerRES.lib", "res_typ"),))


def test_startup_bench_sees_a_reference_that_does_not_start(tmp_path):
    netlist = rect_comparator.netlist(record())
    line = re.search(r"^XSU .*$", netlist, re.M).group(0)
    started = run_startup(netlist, tmp_path / "with")
    stuck = run_startup(netlist.replace(line, "* " + line), tmp_path / "without")
    print(f"\nstart-up at tt, 1.2 V: {started['startup_error_pct']:.3f} % with XSU, "
          f"{stuck['startup_error_pct']:.1f} % without")
    assert abs(started["startup_error_pct"]) < 1
    assert abs(stuck["startup_error_pct"]) > 20
