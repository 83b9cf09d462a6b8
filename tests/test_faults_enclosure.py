# ============================================================================
# test_faults_enclosure.py : a guard ring taken from the smallest tie
# ============================================================================

import importlib.util
import shutil
import subprocess

import pytest

from conftest import ROOT
from test_check import OPEN_RINGS, ORDERS, SMALL_TIES, open_outer_ring, small_tie

MODULE = "mekal/verify/enclosure.py"


def enclosure(folder, fault=None):
    """The enclosure module loaded from a copy in folder, with a fault's patch applied."""
    copied = folder / MODULE
    copied.parent.mkdir(parents=True)
    shutil.copy(ROOT / MODULE, copied)
    if fault is not None:
        with open(ROOT / "tests" / "faults" / f"{fault}.patch", "rb") as stream:
            subprocess.run(["patch", "-p1", "--quiet"], cwd=folder, stdin=stream,
                           check=True)
    spec = importlib.util.spec_from_file_location(f"enclosure_{fault}", copied)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    return enclosure(tmp_path_factory.mktemp("smallest_tie"), "enclosure_smallest_tie")


def failures(module, sketch):
    return module.check_enclosure(sketch.layout, sketch.cell)[0]


@pytest.mark.parametrize("order", ORDERS)
def test_unpatched_copy_fails_open_outer_ring(order, tmp_path):
    module = enclosure(tmp_path)
    found = failures(module, open_outer_ring("left", order))
    assert len(found) == 1
    assert found[0].endswith("has no hole, so the ring is open")


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("side", OPEN_RINGS)
def test_smallest_tie_passes_open_outer_ring(side, order, patched):
    assert failures(patched, open_outer_ring(side, order)) == []


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("place", SMALL_TIES)
def test_smallest_tie_fails_closed_ring_beside_small_tie(place, order, patched):
    left, bottom, right, top = SMALL_TIES[place]
    assert failures(patched, small_tie(place, order)) == [
        f"the guard ring's Activ at ({left:.3f}, {bottom:.3f}, {right:.3f}, {top:.3f}) um "
        f"has no hole, so the ring is open"]
