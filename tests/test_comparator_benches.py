# ============================================================================
# test_comparator_benches.py : comparator benches against hand figures
# ============================================================================

import math
import os
import re
import tomllib

import pytest

from mekal.measure import spice
from mekal.measure.offset import spice_number

from rectifier_corners import typical

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches", "rect_comparator")
CASES   = os.path.join(ROOT, "tests", "cases", "comparator")
LIMITS  = os.path.join(ROOT, "signoff", "rectifier.limits.toml")
CONFIG  = os.path.join(ROOT, "signoff", "rectifier.toml")

BOLTZMANN  = 1.380649e-23
OVERDRIVE  = 10e-3
SWEEP_STEP = 20e-6

# The delay bench's 10 ns time step moved the stand-in's edges of 57 ns and
# 86 ns by up to 0.5 ns, against 0.2 ns at a 2 ns step.
EDGE_TOLERANCE = 0.015

# values of the stand-in's subcircuit line, which every run writes in full
STAND_IN = {
    "vos":    3e-3,
    "gain":   1000.0,
    "cmrr":   1e4,
    "hyst":   0.0,
    "g0":     40e-9,
    "k3":     2e-6,
    "skew":   0.2,
    "cint":   990e-15,
    "rnoise": 1e6,
    "iqlow":  200e-9,
    "iqhigh": 350e-9,
}

# figures printed once; delay_us is printed for each edge and read from the log
FIGURES = {
    "offset": ("vos_mv", "vos_rise_mv", "vos_fall_mv", "hysteresis_mv"),
    "delay":  (),
    "ac":     ("gain_db", "ugf_hz", "psrr_db", "cmrr_db"),
    "noise":  ("noise_uv", "bw_hz", "step_us", "ugf_hz", "delay_us_slow"),
    "supply": ("iq_low_ua", "iq_high_ua"),
    "startup": ("startup_error_pct", "startup_iq_ua"),
}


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


def case_text(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def stand_in(values):
    """Stand-in netlist with every value of its subcircuit line replaced."""
    text = case_text("stand_in.spice")
    for name, value in values.items():
        text, count = re.subn(r"(?<=[\s+])" + name + r"=\S+", f"{name}={value!r}", text)
        assert count == 1, f"stand_in.spice sets {name} {count} times"
    return text


def run(bench, netlist, folder, names=None):
    corner = typical()
    return spice.run_bench(bench_text(bench), netlist, folder,
                           corner=f"mos_{corner['process']}", temperature=corner["temp"],
                           vdd=corner["vdd"], names=FIGURES[bench] if names is None else names)


def printed(folder, name):
    """Every value printed under a name, in the order printed."""
    with open(os.path.join(folder, "ngspice.log")) as stream:
        found = re.findall(r"^\s*" + name + r"\s*=(.*)$", stream.read(), re.M)
    return [float(value) for value in found]


# ----------------------------------------------------------------------------
# Hand figures of the stand-in at the typical supply
# ----------------------------------------------------------------------------


def trip(values):
    """Input difference at which the core crosses half the supply."""
    return values["vos"] / (1 + 1 / (2 * values["cmrr"]))


def core_level(values, difference, vdd):
    slope = 2 * values["gain"] / vdd
    argument = slope * (difference * (1 + 1 / (2 * values["cmrr"])) - values["vos"])
    return vdd / 2 * (1 + math.tanh(argument))


def edge_time(conductance, cubic, capacitance, start, end):
    """Time for the core-to-output difference to fall from start to end."""
    ratio = start ** 2 * (conductance + cubic * end ** 2) / (end ** 2 * (conductance + cubic * start ** 2))
    return capacitance / (2 * conductance) * math.log(ratio)


def delays(values, vdd, cload):
    """Rising and falling delay from the middle of each input step."""
    capacitance = values["cint"] + cload
    high = core_level(values, OVERDRIVE, vdd)
    low = core_level(values, -OVERDRIVE, vdd)
    lag = trip(values) / (2 * OVERDRIVE) * deck_param("delay", "tedge")
    rise_scale = 1 + values["skew"]
    fall_scale = 1 - values["skew"]
    rise = edge_time(values["g0"] * rise_scale, values["k3"] * rise_scale, capacitance,
                     high - low, high - vdd / 2) + lag
    fall = edge_time(values["g0"] * fall_scale, values["k3"] * fall_scale, capacitance,
                     high - low, vdd / 2 - low) - lag
    return rise, fall


def differential_gain(values):
    return values["gain"] * (1 + 1 / (2 * values["cmrr"]))


def unity_gain_frequency(values, cload):
    pole = values["g0"] / (2 * math.pi * (values["cint"] + cload))
    return pole * math.sqrt(differential_gain(values) ** 2 - 1)


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("vos", [3e-3, -3e-3], ids=["plus_3mv", "minus_3mv"])
def test_offset_reads_the_planted_offset(vos, tmp_path):
    values = dict(STAND_IN, vos=vos)
    figures = run("offset", stand_in(values), tmp_path / "run")

    hand = trip(values) * 1000
    print(f"\noffset at vos = {vos * 1000:+.0f} mV: sim = {figures['vos_mv']:.5f} mV, "
          f"hand = {hand:.5f} mV")
    assert abs(figures["vos_mv"] - hand) <= 0.005
    assert abs(figures["vos_rise_mv"] - hand) <= 0.005
    assert abs(figures["vos_fall_mv"] - hand) <= 0.005
    assert abs(figures["hysteresis_mv"]) <= 0.005


def test_offset_splits_a_planted_hysteresis(tmp_path):
    # In a sweep the output jumps at the folds of y = tanh(z) / 2 with
    # z = k (d - vos + hyst y), where sech(z)^2 = 2 / (k hyst).
    values = dict(STAND_IN, hyst=10e-3)
    vdd = typical()["vdd"]
    slope = 2 * values["gain"] / vdd
    fold = math.acosh(math.sqrt(slope * values["hyst"] / 2))
    half_width = values["hyst"] / 2 * math.tanh(fold) - fold / slope

    figures = run("offset", stand_in(values), tmp_path / "run")
    rise = (values["vos"] + half_width) * 1000
    fall = (values["vos"] - half_width) * 1000
    print(f"\nhysteresis: sim rise {figures['vos_rise_mv']:.4f} fall {figures['vos_fall_mv']:.4f} mV, "
          f"hand rise {rise:.4f} fall {fall:.4f} mV")
    tolerance = SWEEP_STEP * 1000 + 0.005
    assert abs(figures["vos_rise_mv"] - rise) <= tolerance
    assert abs(figures["vos_fall_mv"] - fall) <= tolerance
    assert abs(figures["hysteresis_mv"] - (rise - fall)) <= 2 * tolerance
    assert abs(figures["vos_mv"] - values["vos"] * 1000) <= tolerance


# ----------------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("skew", [0.2, -0.2], ids=["fall_slower", "rise_slower"])
def test_delay_reads_each_edge(skew, tmp_path):
    values = dict(STAND_IN, skew=skew)
    folder = tmp_path / "run"
    run("delay", stand_in(values), folder)
    simulated = printed(folder, "delay_us")

    hand = [delay * 1e6 for delay in delays(values, typical()["vdd"], deck_param("delay", "cload"))]
    print(f"\ndelay at skew {skew:+.1f}: sim {simulated} us, hand rise {hand[0]:.5f} fall {hand[1]:.5f} us")
    assert len(simulated) == 2
    for measured, expected in zip(simulated, hand):
        assert abs(measured - expected) <= EDGE_TOLERANCE * expected


# ----------------------------------------------------------------------------
# Gain, supply and common-mode rejection
# ----------------------------------------------------------------------------


def test_ac_reads_gain_and_rejection(tmp_path):
    values = dict(STAND_IN)
    figures = run("ac", stand_in(values), tmp_path / "run")

    # the supply gain is half the core's swing less the common-mode gain about VDD
    differential = differential_gain(values)
    common = values["gain"] / values["cmrr"]
    supply = 0.5 - common
    hand = {
        "gain_db": 20 * math.log10(differential),
        "psrr_db": 20 * math.log10(differential / supply),
        "cmrr_db": 20 * math.log10(differential / common),
    }
    ugf = unity_gain_frequency(values, deck_param("ac", "cload"))
    print(f"\nac: sim {figures}, hand {hand}, ugf_hz {ugf:.6g}")
    for name, expected in hand.items():
        assert abs(figures[name] - expected) <= 0.02, name
    assert abs(figures["ugf_hz"] - ugf) <= 0.005 * ugf


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("g0, skew", [
    (40e-9, 0.2), (40e-9, -0.2), (10e-9, 0.2), (10e-9, -0.2),
], ids=["ugf_wins_fall_slower", "ugf_wins_rise_slower",
        "edge_wins_fall_slower", "edge_wins_rise_slower"])
def test_noise_over_the_wider_bandwidth(g0, skew, tmp_path):
    values = dict(STAND_IN, g0=g0, skew=skew)
    corner = typical()
    cload = deck_param("noise", "cload")
    assert cload == deck_param("delay", "cload")
    slow = max(delays(values, corner["vdd"], cload))
    ugf = unity_gain_frequency(values, cload)
    bandwidth = max(ugf, 0.35 / slow)
    assert (ugf > 0.35 / slow) == (g0 == 40e-9), "the case does not pick the side it names"

    # thermal noise of rnoise, flat from 100 Hz to the bandwidth
    kelvin = corner["temp"] + 273.15
    noise = math.sqrt(4 * BOLTZMANN * kelvin * values["rnoise"] * (bandwidth - 100))
    hand = {
        "noise_uv":      noise * 1e6,
        "bw_hz":         bandwidth,
        "step_us":       1 / (2 * bandwidth) * 1e6,
        "ugf_hz":        ugf,
        "delay_us_slow": slow * 1e6,
    }
    figures = run("noise", stand_in(values), tmp_path / "run")
    print(f"\nnoise: sim {figures}, hand {hand}")
    for name, expected in hand.items():
        assert abs(figures[name] - expected) <= EDGE_TOLERANCE * expected, name


def test_noise_delay_equals_the_delay_bench(tmp_path):
    netlist = stand_in(STAND_IN)
    run("delay", netlist, tmp_path / "delay")
    slowest = max(printed(tmp_path / "delay", "delay_us"))
    figures = run("noise", netlist, tmp_path / "noise")
    assert abs(figures["delay_us_slow"] - slowest) <= 1e-4 * slowest


# ----------------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("low, high", [(200e-9, 350e-9), (500e-9, 150e-9)],
                         ids=["high_draws_more", "low_draws_more"])
def test_supply_reads_each_state(low, high, tmp_path):
    values = dict(STAND_IN, iqlow=low, iqhigh=high)
    figures = run("supply", stand_in(values), tmp_path / "run")
    print(f"\nsupply: sim {figures}, hand low {low * 1e6} high {high * 1e6} uA")
    assert abs(figures["iq_low_ua"] - low * 1e6) <= 0.001 * low * 1e6
    assert abs(figures["iq_high_ua"] - high * 1e6) <= 0.001 * high * 1e6


# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------


def test_benches_run_on_kit_devices(tmp_path):
    # a two-stage circuit of hv devices, whose held loop is not stable
    netlist = case_text("two_stage.spice")
    offset = run("offset", netlist, tmp_path / "offset")
    ac = run("ac", netlist, tmp_path / "ac")
    supply = run("supply", netlist, tmp_path / "supply")
    noise = run("noise", netlist, tmp_path / "noise")
    print(f"\ntwo_stage: {offset}, {ac}, {supply}, {noise}")

    assert abs(offset["vos_mv"]) < 1.0
    assert ac["gain_db"] > 60
    assert 0 < supply["iq_low_ua"] < supply["iq_high_ua"]
    assert noise["ugf_hz"] == pytest.approx(ac["ugf_hz"], rel=1e-4)
    assert noise["bw_hz"] == pytest.approx(max(noise["ugf_hz"], 0.35 / (noise["delay_us_slow"] * 1e-6)),
                                           rel=1e-4)
    assert noise["noise_uv"] > 0


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------


def stuck(high):
    text, count = re.subn(r"\bhigh=0\b", f"high={high}", case_text("stuck.spice"))
    assert count == 1
    return text


@pytest.mark.parametrize("bench", ["offset", "delay", "supply"])
@pytest.mark.parametrize("high", [0, 1], ids=["stuck_low", "stuck_high"])
def test_stuck_output_gives_no_figure(bench, high, tmp_path):
    with pytest.raises(spice.MeasureError):
        run(bench, stuck(high), tmp_path / "run")


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_garbled_netlist_fails(bench, tmp_path):
    with pytest.raises(spice.MeasureError):
        run(bench, case_text("garbled.spice"), tmp_path / "run", names=())


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------


def test_every_row_figure_is_printed_by_its_bench(tmp_path):
    with open(CONFIG, "rb") as stream:
        config = tomllib.load(stream)
    with open(LIMITS, "rb") as stream:
        rows = tomllib.load(stream)["spec"] + config["spec"]
    decks = {bench["name"]: bench["deck"] for bench in config["bench"]}

    wanted = {}
    for row in rows:
        if row.get("cell") != "rect_comparator":
            continue
        bench, name = row["figure"].split(".")
        assert bench in decks, f"row {row['name']} names bench {bench}, which is not configured"
        wanted.setdefault(bench, set()).add(name)
    assert sorted(wanted) == sorted(FIGURES)

    netlist = stand_in(STAND_IN)
    for bench, names in sorted(wanted.items()):
        assert decks[bench] == f"benches/rect_comparator/{bench}.sp"
        folder = tmp_path / bench
        run(bench, netlist, folder, names=())
        for name in sorted(names):
            count = len(printed(folder, name))
            assert count == (2 if name == "delay_us" else 1), f"{bench} prints {name} {count} times"
