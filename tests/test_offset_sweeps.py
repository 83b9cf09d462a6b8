# ============================================================================
# test_offset_sweeps.py : coarse and fine offset sweeps against whole sweeps
# ============================================================================

import os

import pytest

from mekal import sweep
from mekal.circuits import rect_comparator
from mekal.measure import spice

from rectifier_corners import typical
from test_comparator_benches import STAND_IN, stand_in, trip
from test_comparator_hand import simulate

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SWEEP  = os.path.join(ROOT, "designs", "rectifier", "sweep.toml")
BENCH  = os.path.join(ROOT, "benches", "rect_comparator", "offset.sp")
WHOLE  = os.path.join(ROOT, "tests", "cases", "comparator", "offset_whole_sweep.sp")

FIGURES   = ("vos_mv", "vos_rise_mv", "vos_fall_mv", "hysteresis_mv")
VDD       = 1.2
SEEDS     = range(1, 11)
TOLERANCE = 0.02
EDGE_MV   = 30.0


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


def read(path):
    with open(path) as stream:
        return stream.read()


def comparator():
    found = [record for kind, record in sweep.load(SWEEP) if kind == "rect_comparator"]
    assert len(found) == 1, f"{SWEEP} holds {len(found)} rect_comparator records"
    return rect_comparator.netlist(found[0])


def sample(deck, folder, seed):
    """Figures of one mismatch sample at tt and 1.2 V, with the sign-off's options."""
    return simulate(read(deck), comparator(), folder, FIGURES, seed=seed, vdd=VDD)


def run_stand_in(folder, vos):
    corner = typical()
    return spice.run_bench(read(BENCH), stand_in(dict(STAND_IN, vos=vos)), folder,
                           corner=f"mos_{corner['process']}", temperature=corner["temp"],
                           vdd=corner["vdd"], names=FIGURES)


# ----------------------------------------------------------------------------
# Comparison on mismatch samples
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("seed", SEEDS)
def test_coarse_and_fine_sweeps_equal_whole_sweeps(seed, tmp_path):
    whole = sample(WHOLE, tmp_path / "whole", seed)
    split = sample(BENCH, tmp_path / "split", seed)
    print(f"\nseed {seed} at tt, {VDD} V: whole {whole}, coarse and fine {split}")
    for name in FIGURES:
        assert abs(split[name] - whole[name]) <= TOLERANCE, name


# ----------------------------------------------------------------------------
# Trips near the ends of the coarse range
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("vos_mv", [29.5, -29.5], ids=["plus_inside", "minus_inside"])
def test_trip_just_inside_the_range_is_read(vos_mv, tmp_path):
    figures = run_stand_in(tmp_path / "run", vos_mv * 1e-3)
    hand = trip(dict(STAND_IN, vos=vos_mv * 1e-3)) * 1000
    print(f"\nplanted {vos_mv} mV: {figures}, hand {hand:.5f} mV")
    assert abs(figures["vos_rise_mv"] - hand) <= 0.005
    assert abs(figures["vos_fall_mv"] - hand) <= 0.005


@pytest.mark.parametrize("vos_mv", [30.5, -30.5], ids=["plus_outside", "minus_outside"])
def test_trip_just_outside_the_range_fails_with_a_message(vos_mv, tmp_path):
    with pytest.raises(spice.MeasureError) as raised:
        run_stand_in(tmp_path / "run", vos_mv * 1e-3)
    log = read(tmp_path / "run" / "ngspice.log")
    print(f"\nplanted {vos_mv} mV: {raised.value}")
    assert "does not cross half the supply both ways" in log
    assert "vos_mv =" not in log
    assert abs(vos_mv) > EDGE_MV
