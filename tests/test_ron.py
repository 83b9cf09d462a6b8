# ============================================================================
# test_ron.py : table of current per width and switch sizing
# ============================================================================

import importlib.util
import os

import pytest

from mekal.measure import ron

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "ron")
HAND  = os.path.join(CASES, "hand.toml")
GENERATOR = os.path.join(ROOT, "benches", "switch", "characterise.py")

# garbled tables and the words their errors must hold
GARBLED = {
    "absent.toml":             "can't read the table",
    "garbled.toml":            "not a TOML table",
    "missing_grid_key.toml":   "'finger_w' is missing",
    "missing_key.toml":        "'corner' is missing",
    "missing_point.toml":      "no point for n l=0.5 at tt and vdd 3.3 V",
    "wrong_length.toml":       "has 2 values against 3",
    "not_increasing.toml":     "ua_per_um is not increasing",
    "non_positive.toml":       "not above 0",
    "vds_not_increasing.toml": "vds_mv is not increasing",
}

# window of drop and the sizes that hand.toml gives at 0.1 mA
HAND_BOUNDS = [
    # min, max, least_um, weakest,              most_um,    strongest
    (50,  250, 100 / 10,  ("ff_hot", 1.2),      100 / 26,   ("ss_cold", 3.3)),
    (100, 200, 100 / 8.5, ("ff_hot", 1.2),      100 / 39,   ("ss_cold", 3.3)),
]


@pytest.fixture(scope="module")
def hand():
    return ron.load(HAND)


@pytest.fixture(scope="module")
def committed():
    return ron.load()


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------


def test_committed_table_loads(committed):
    assert committed.vds_mv == tuple(float(step) for step in range(10, 401, 10))
    assert committed.finger_w == 5.0
    assert committed.lengths("n") == (0.45, 0.5, 0.6, 0.8, 1.0)
    assert committed.lengths("p") == (0.4, 0.5, 0.6, 0.8, 1.0)
    for point in committed.points:
        assert len(point.ua_per_um) == len(committed.vds_mv)


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_table_fails(case):
    path = os.path.join(CASES, case)
    with pytest.raises(ron.TableError) as caught:
        ron.load(path)
    assert isinstance(caught.value, ValueError)
    assert path in str(caught.value)
    assert GARBLED[case] in str(caught.value)


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("vds, expected", [(50, 4.0), (150, 10.0), (250, 14.0),
                                           (100, 7.0), (200, 12.0)])
def test_interpolation_by_hand(hand, vds, expected):
    assert hand.current_per_um("n", 1.0, "tt", 1.2, vds) == pytest.approx(expected)


def test_committed_grid_point(committed):
    point = committed.point("p", 0.4, "ss_cold", 1.2)
    index = committed.vds_mv.index(250.0)
    assert committed.current_per_um("p", 0.4, "ss_cold", 1.2, 250) == point.ua_per_um[index]


def test_length_within_one_nm(hand):
    assert hand.current_per_um("n", 1.0009, "tt", 1.2, 150) == pytest.approx(10.0)


@pytest.mark.parametrize("arguments, words", [
    (("n", 1.002, "tt", 1.2, 150),      "l = 1.002 um of type n is not in the table (1 um)"),
    (("n", 1.0, "ss_hot", 1.2, 150),    "corner 'ss_hot' is not in the table"),
    (("x", 1.0, "tt", 1.2, 150),        "type 'x' is not in the table (n, p)"),
    (("n", 1.0, "tt", 2.5, 150),        "vdd 2.5 V is not in the table (1.2, 3.3 V)"),
    (("n", 1.0, "tt", 1.2, 260),        "vds_mv = 260 mV lies outside"),
    (("n", 1.0, "tt", 1.2, 40),         "vds_mv = 40 mV lies outside"),
], ids=["length", "corner", "type", "vdd", "above_grid", "below_grid"])
def test_lookup_outside_table(hand, arguments, words):
    with pytest.raises(ron.TableError, match=words.replace("(", r"\(").replace(")", r"\)")):
        hand.current_per_um(*arguments)


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("low, high, least, weakest, most, strongest", HAND_BOUNDS,
                         ids=["grid_points", "between_points"])
def test_width_bounds_by_hand(hand, low, high, least, weakest, most, strongest):
    bounds = ron.width_bounds(hand, "n", 1.0, 0.1, low, high)
    assert bounds.least_um == pytest.approx(least)
    assert bounds.most_um == pytest.approx(most)
    assert bounds.weakest == weakest
    assert bounds.strongest == strongest


@pytest.mark.parametrize("arguments, error, words", [
    ((0.1, 49.9, 250),  ron.TableError, "drop_min_mv = 49.9 mV lies outside"),
    ((0.1, 50, 250.1),  ron.TableError, "drop_max_mv = 250.1 mV lies outside"),
    ((0.1, 150, 150),   ValueError,     "drop_min_mv = 150 mV must be under"),
    ((0.1, 200, 100),   ValueError,     "drop_min_mv = 200 mV must be under"),
    ((0.0, 50, 250),    ValueError,     "current_ma = 0.0 must be"),
    ((-0.1, 50, 250),   ValueError,     "current_ma = -0.1 must be"),
], ids=["min_under_grid", "max_over_grid", "equal", "reversed", "zero_current",
        "negative_current"])
def test_width_bounds_refuses(hand, arguments, error, words):
    with pytest.raises(error, match=words):
        ron.width_bounds(hand, "n", 1.0, *arguments)


@pytest.mark.parametrize("source, kind, length, low, high", [
    ("hand", "n", 1.0, 100, 200), ("hand", "p", 0.4, 100, 200),
    ("committed", "n", 0.45, 50, 250), ("committed", "p", 0.4, 50, 250),
    ("committed", "p", 1.0, 50, 250),
])
def test_drop_at_the_bounds(request, source, kind, length, low, high):
    table = request.getfixturevalue(source)
    bounds = ron.width_bounds(table, kind, length, 0.1, low, high)

    # sized exactly, the weakest point sits on the upper bound
    drop = ron.drop_mv(table, kind, length, *bounds.weakest, bounds.least_um, 0.1)
    assert drop == pytest.approx(high, abs=0.5)
    drop = ron.drop_mv(table, kind, length, *bounds.strongest, bounds.most_um, 0.1)
    assert drop == pytest.approx(low, abs=0.5)

    # one percent past each bound leaves the window
    assert ron.drop_mv(table, kind, length, *bounds.weakest, bounds.least_um * 0.99, 0.1) > high
    assert ron.drop_mv(table, kind, length, *bounds.strongest, bounds.most_um * 1.01, 0.1) < low


def test_drop_off_the_grid(hand):
    with pytest.raises(ron.TableError, match="off the vds grid"):
        ron.drop_mv(hand, "n", 1.0, "tt", 1.2, 1000.0, 0.1)
    with pytest.raises(ValueError, match="width_um = 0 must be"):
        ron.drop_mv(hand, "n", 1.0, "tt", 1.2, 0, 0.1)


# ----------------------------------------------------------------------------
# Committed table against the kit
# ----------------------------------------------------------------------------


def test_committed_table_matches_a_fresh_run(committed, tmp_path):
    specification = importlib.util.spec_from_file_location("characterise", GENERATOR)
    generator = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(generator)
    corner = next(c for c in generator.locked_corners() if c[0] == "ss_cold")

    currents = generator.measure(generator.bench_template(), "p", 0.4, corner, 1.2, tmp_path)
    expected = committed.point("p", 0.4, "ss_cold", 1.2).ua_per_um
    assert currents == pytest.approx(expected, rel=1e-5)


# ----------------------------------------------------------------------------
# A current at each supply
# ----------------------------------------------------------------------------

# currents in mA at 1.2 V and 3.3 V, then least_um, weakest, most_um, strongest
# worked by hand from hand.toml (n, l 1.0, window 50 to 250 mV)
SUPPLY_BOUNDS = [
    ((0.05, 0.2), 50 / 10,  ("ff_hot", 1.2), 200 / 26, ("ss_cold", 3.3)),
    ((0.2, 0.05), 200 / 10, ("ff_hot", 1.2), 50 / 26,  ("ss_cold", 3.3)),
]


@pytest.mark.parametrize("currents, least, weakest, most, strongest", SUPPLY_BOUNDS,
                         ids=["rising", "falling"])
def test_current_at_each_supply(hand, currents, least, weakest, most, strongest):
    bounds = ron.width_bounds(hand, "n", 1.0, dict(zip((1.2, 3.3), currents)), 50, 250)
    assert bounds.least_um == pytest.approx(least)
    assert bounds.most_um == pytest.approx(most)
    assert (bounds.weakest, bounds.strongest) == (weakest, strongest)


def test_current_missing_at_a_supply(hand):
    with pytest.raises(ValueError, match="no current at vdd 3.3 V"):
        ron.width_bounds(hand, "n", 1.0, {1.2: 0.1}, 50, 250)
