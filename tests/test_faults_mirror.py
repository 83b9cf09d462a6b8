# ============================================================================
# test_faults_mirror.py : a planted mirror finger that mekal check must catch
# ============================================================================

import sys

import pytest

from conftest import RECORDS
from mekal.devices import mos
from test_faults_check import copy, run

CELL  = "mirror_ref"
BUILD = [sys.executable, "-m", "mekal.cli", "build", "designs/primitives/sweep.toml"]
CHECK = [sys.executable, "-m", "mekal.cli", "check", f"build/gds/{CELL}.gds", CELL, "--mirror"]
SAYS  = (f"check {CELL}: output gate centroid lies 0.2975 um left of the mirror row's axis "
         f"(limit 0.005 um)")


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    """Output of mekal check on the copy with mirror_finger_moved.patch applied."""
    folder = copy(tmp_path_factory.mktemp("mirror_finger_moved"), "mirror_finger_moved")
    build = run(folder, BUILD)
    assert build.returncode == 0, build.stderr
    return run(folder, CHECK)


def test_unpatched_mirror_passes(tmp_path):
    folder = copy(tmp_path)
    assert run(folder, BUILD).returncode == 0
    result = run(folder, CHECK)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith(f"check {CELL}: pass; ")


def test_moved_mirror_finger_is_caught(planted):
    assert planted.returncode == 1, planted.stdout + planted.stderr
    assert planted.stdout.splitlines() == [SAYS]


def test_moved_mirror_finger_offset_by_hand(planted):
    # one of 8 output fingers one gate pitch (L and one diffusion strip) out: pitch / 8
    record = [record for _, record in RECORDS if record.name == CELL][0]
    hand = (record.l + mos.strip_width()) / (record.fingers * record.ratio)
    printed = float(planted.stdout.split(" lies ")[1].split(" um")[0])
    assert hand == pytest.approx(0.2975, abs=1e-9)
    assert printed == pytest.approx(hand, abs=1e-6)
