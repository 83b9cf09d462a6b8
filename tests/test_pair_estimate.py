# ============================================================================
# test_pair_estimate.py : pair bench offset against hand estimates
# ============================================================================

import os
import re
import subprocess
import sys
import tomllib

import pytest

from mekal import sweep
from mekal.measure import offset, spice
from mekal.primitives import diff_pair

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SWEEP     = os.path.join(ROOT, "designs", "primitives", "sweep.toml")
CONFIG    = os.path.join(ROOT, "signoff", "primitives.toml")
BENCH     = os.path.join(ROOT, "benches", "pair", "pair.sp")
CASES     = os.path.join(ROOT, "tests", "cases", "pair")
ITAIL     = 20e-6
RESISTOR  = 100.0
DRAIN_RESISTOR = 1000.0
ADDED_FF  = 2.0
DRAIN_FIGURES = ("cdrain_p_ff", "cdrain_n_ff", "cdrain_mismatch_pct")


def reference_name():
    with open(CONFIG, "rb") as stream:
        return tomllib.load(stream)["vars"]["reference_pair"]


def reference_record():
    name = reference_name()
    for _, record in sweep.load(SWEEP):
        if record.name == name:
            return record
    raise AssertionError(f"{SWEEP} holds no record {name}")


def bench_text():
    with open(BENCH) as stream:
        return stream.read()


def case_text(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def with_resistor(text, device, node, ohms, terminal=3):
    """Subcircuit with one device terminal moved to a node behind a resistor."""
    lines = text.splitlines()
    found = [i for i, line in enumerate(lines) if line.split()[:1] == [device]]
    assert len(found) == 1, f"the subcircuit holds {len(found)} lines of {device}"
    tokens = lines[found[0]].split()
    net = tokens[terminal]
    tokens[terminal] = node
    lines[found[0]] = " ".join(tokens)
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    assert len(ends) == 1, "the subcircuit has no single .ends line"
    lines.insert(ends[0], f"R{node} {node} {net} {ohms}")
    return "\n".join(lines) + "\n"


def with_source_resistor(text, device, node, ohms):
    assert text.count(f"\n{device} ") == 1
    return with_resistor(text, device, node, ohms, terminal=3)


def drain_ratio(folder):
    """gds/gm of the reference pair, from a second run with 1 kohm in XA's drain.

    The drain of side A sits I R lower, so INP must rise by (gds/gm) I R.
    """
    schematic = diff_pair.netlist(reference_record())
    text = with_resistor(schematic, "XA", "DA", DRAIN_RESISTOR, terminal=1)
    simulated = spice.run_bench(bench_text(), text, folder)["vos_uv"] * 1e-6
    ratio = simulated / ((ITAIL / 2) * DRAIN_RESISTOR)
    assert 0 < ratio < 0.1, f"gds/gm of {ratio} is no long-channel figure"
    return ratio


# ----------------------------------------------------------------------------
# Figure parser
# ----------------------------------------------------------------------------


def test_parse_figures_reads_the_value():
    text = "trip                =  1.651223e+00\nvos_uv = 1223.0\n"
    assert spice.parse_figures(text) == {"vos_uv": 1223.0}


@pytest.mark.parametrize("text", [
    "vos_uv = $&vos_uv\n",
    "vos_uv = 12 3\n",
    "vos_uv = nan\n",
    "trip = 1.65\n",
    "vos_uv: 12\n",
    "vos_uv = 1\nvos_uv = 2\n",
], ids=["unexpanded", "two_words", "not_finite", "missing", "no_equals", "twice"])
def test_parse_figures_refuses(text):
    with pytest.raises(spice.MeasureError):
        spice.parse_figures(text)


@pytest.mark.parametrize("text", [
    "* no subcircuit\n",
    ".subckt pair_n_abba_ref INP INN OUTP OUTN TAIL B\nR1 INP INN 1k\n.ends\n",
], ids=["missing", "no_trip"])
def test_run_bench_refuses_a_broken_deck(text, tmp_path):
    with pytest.raises(spice.MeasureError):
        spice.run_bench(bench_text(), text, tmp_path / "run")


def test_run_without_figure_names_the_log(tmp_path):
    bench = "no figure\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\necho done\n.endc\n"
    folder = tmp_path / "run"
    with pytest.raises(spice.MeasureError) as caught:
        spice.run_bench(bench, "* no subcircuit\n", folder)
    log = os.path.join(folder, "ngspice.log")
    assert "no vos_uv" in str(caught.value)
    assert f"(see {log})" in str(caught.value)
    assert os.path.isfile(log)


# ----------------------------------------------------------------------------
# Bench sign and scale
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("side, device, sign", [("A", "XA", 1), ("B", "XB", -1)],
                         ids=["side_A", "side_B"])
def test_source_resistor_sign_and_scale(side, device, sign, tmp_path):
    schematic = diff_pair.netlist(reference_record())
    text = with_source_resistor(schematic, device, f"S{side}", RESISTOR)
    simulated = spice.run_bench(bench_text(), text, tmp_path / "run")["vos_uv"]

    # side current times resistance, with gmb/gm = 0.2
    hand = sign * (ITAIL / 2) * RESISTOR * offset.BODY_FACTOR * 1e6
    print(f"\nside {side}, {RESISTOR:g} ohm: vos_sim = {simulated:.1f} uV, "
          f"vos_hand = {hand:.1f} uV")
    assert 1 / 1.5 <= simulated / hand <= 1.5


@pytest.mark.parametrize("node, sign", [("OUTP", 1), ("OUTN", -1)], ids=["outp", "outn"])
def test_drain_capacitor_sign_and_size(node, sign, tmp_path):
    schematic = diff_pair.netlist(reference_record())
    base = spice.run_bench(bench_text(), schematic, tmp_path / "base", names=DRAIN_FIGURES)
    assert base["cdrain_p_ff"] == pytest.approx(base["cdrain_n_ff"], rel=1e-6)

    # a capacitor to ground inside the subcircuit, on one drain only
    lines = schematic.rstrip("\n").splitlines()
    lines.insert(len(lines) - 1, f"Cadded {node} 0 {ADDED_FF}f")
    figures = spice.run_bench(bench_text(), "\n".join(lines) + "\n", tmp_path / "run",
                              names=DRAIN_FIGURES)

    own = "cdrain_p_ff" if node == "OUTP" else "cdrain_n_ff"
    other = "cdrain_n_ff" if node == "OUTP" else "cdrain_p_ff"
    mean = base[own] + ADDED_FF / 2
    hand = sign * ADDED_FF / mean * 100
    print(f"\n{ADDED_FF:g} fF on {node}: c = {figures[own]:.3f} fF against "
          f"{base[own]:.3f} fF, mismatch_sim = {figures['cdrain_mismatch_pct']:.3f} %, "
          f"mismatch_hand = {hand:.3f} %")
    assert figures[own] - base[own] == pytest.approx(ADDED_FF, rel=0.01)
    assert figures[other] == pytest.approx(base[other], rel=1e-6)
    assert figures["cdrain_mismatch_pct"] == pytest.approx(hand, rel=0.01)


# ----------------------------------------------------------------------------
# Wiring network solver
# ----------------------------------------------------------------------------


def test_network_solver_two_fingers():
    figures = offset.wiring_offset(case_text("two_fingers.spice"), itail=ITAIL)

    # 10 uA a finger through 10 and 20 ohm
    assert figures["fingers"] == 1
    assert figures["current"] == pytest.approx(10e-6, rel=1e-12)
    assert figures["delta_s"] == pytest.approx(100e-6 - 200e-6, rel=1e-9)
    assert figures["delta_d"] == pytest.approx(-200e-6 + 100e-6, rel=1e-9)
    assert figures["vos_hand"] == pytest.approx(-120e-6 + 2e-6, rel=1e-9)


def test_network_solver_node_voltages():
    resistors = [offset.Resistor("R1", "P", "P__1", 10.0),
                 offset.Resistor("R2", "P__1", "P__2", 20.0),
                 offset.Resistor("R3", "P__3", "P__4", 5.0)]
    voltages = offset.solve_network(resistors, "P", {"P__1": 1e-3, "P__2": 2e-3})
    assert voltages["P__1"] == pytest.approx(30e-3, rel=1e-12)
    assert voltages["P__2"] == pytest.approx(70e-3, rel=1e-12)
    with pytest.raises(spice.MeasureError):
        offset.solve_network(resistors, "P", {"P__3": 1e-3})


@pytest.mark.parametrize("line, garbled", [
    ("R2 TAIL TAIL__b 20", "R2 TAIL TAIL__b twenty"),
    ("R3 OUTP OUTP__a 20", "R3 OUTP OUTP__a"),
    ("X2 OUTN__b INN TAIL__b B sg13_hv_nmos w=4u l=1u", "X2 OUTN__b INN TAIL__b sg13_hv_nmos w=4u l=1u"),
    ("X1 TAIL__a INP OUTP__a B sg13_hv_nmos w=4u l=1u", "X1 TAIL__a INP TAIL__b B sg13_hv_nmos w=4u l=1u"),
    ("C1 B TAIL__a 1f", "L1 B TAIL__a 1n"),
], ids=["resistor_value", "resistor_node", "device_terminals", "device_no_drain", "unknown_element"])
def test_garbled_netlist_line_raises(line, garbled):
    text = case_text("two_fingers.spice")
    assert line in text
    with pytest.raises(spice.MeasureError):
        offset.wiring_offset(text.replace(line, garbled), itail=ITAIL)


# ----------------------------------------------------------------------------
# Extracted reference pair
# ----------------------------------------------------------------------------


@pytest.fixture(scope="module")
def extracted():
    """Path of the reference pair's extracted netlist, built and extracted anew."""
    name = reference_name()
    build = subprocess.run([sys.executable, "-m", "mekal.cli", "build", SWEEP], cwd=ROOT,
                           capture_output=True, text=True)
    assert build.returncode == 0, f"build failed:\n{build.stdout}{build.stderr}"
    extract = subprocess.run(["signoff", "extract", CONFIG, name], cwd=ROOT,
                             capture_output=True, text=True)
    output = extract.stdout + extract.stderr
    assert extract.returncode == 0, f"signoff extract failed:\n{output}"
    written = re.findall(r"^wrote (\S+)$", output, re.M)
    assert len(written) == 1, f"signoff extract printed no single path:\n{output}"
    path = os.path.join(ROOT, written[0])
    assert os.path.isfile(path), f"{path} is missing"
    return path


def test_extracted_offset_against_hand(extracted, tmp_path):
    with open(extracted) as stream:
        text = stream.read()
    ratio = drain_ratio(tmp_path / "ratio")
    figures = offset.wiring_offset(text, itail=ITAIL, drain_ratio=ratio)
    simulated = spice.run_bench(bench_text(), text, tmp_path / "run")["vos_uv"]

    delta_s = figures["delta_s"] * 1e6
    delta_d = figures["delta_d"] * 1e6
    hand = figures["vos_hand"] * 1e6
    print(f"\nextracted {reference_name()}: gds/gm = 1/{1 / ratio:.0f}, delta_s = "
          f"{delta_s:.4f} uV, delta_d = {delta_d:.4f} uV, vos_hand = {hand:.4f} uV, "
          f"vos_sim = {simulated:.4g} uV")

    # same sign, within a third: a factor of 2 or a swapped sign fails
    assert simulated * hand > 0
    assert abs(simulated - hand) <= abs(hand) / 3
