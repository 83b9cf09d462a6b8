# ============================================================================
# test_faults_check.py : planted layout faults that mekal check must catch
# ============================================================================

import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

CELL = "pair_n_abba_ref"
BUILD = [sys.executable, "-m", "mekal.cli", "build", "designs/primitives/sweep.toml"]
CHECK = [sys.executable, "-m", "mekal.cli", "check", f"build/gds/{CELL}.gds", CELL]

FAULTS = {
    "ring_side": (["--pair", "--ring"],
                  f"check {CELL}: the guard ring's Activ at (-0.910, -1.230, 29.480, "
                  f"5.230) um has no hole, so the ring is open"),
    "finger_moved": (["--pair"],
                     f"check {CELL}: INP gate centroid lies 0.1725 um left of the pair's "
                     f"axis (limit 0.005 um)"),
}


def copy(folder, fault=None):
    """The project's sources in a folder, with a fault's patch applied."""
    for name in ("mekal", "designs", os.path.join("tests", "faults")):
        shutil.copytree(ROOT / name, folder / name,
                        ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", folder)
    if fault is not None:
        with open(ROOT / "tests" / "faults" / f"{fault}.patch", "rb") as stream:
            subprocess.run(["patch", "-p1", "--quiet"], cwd=folder, stdin=stream,
                           check=True)
    return folder


def run(folder, command):
    environment = dict(os.environ, PYTHONPATH=str(folder))
    return subprocess.run(command, cwd=folder, env=environment, capture_output=True,
                          text=True)


def test_unpatched_build_passes(tmp_path):
    folder = copy(tmp_path)
    assert run(folder, BUILD).returncode == 0
    result = run(folder, CHECK + ["--pair", "--ring"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith(f"check {CELL}: pass; ")


@pytest.mark.parametrize("fault", FAULTS)
def test_fault_is_caught(fault, tmp_path):
    flags, says = FAULTS[fault]
    folder = copy(tmp_path, fault)
    build = run(folder, BUILD)
    assert build.returncode == 0, build.stderr
    result = run(folder, CHECK + flags)
    assert result.returncode == 1, result.stdout + result.stderr
    assert says in result.stdout.splitlines()


def test_moved_finger_offset_by_hand():
    # one of 8 INP fingers one gate pitch (L and one diffusion strip) out: pitch / 8
    from mekal import sweep
    from mekal.devices import mos
    found = [r for _, r in sweep.load(ROOT / "designs" / "primitives" / "sweep.toml")
             if r.name == CELL]
    pair = found[0]
    hand = (pair.l + mos.strip_width()) / pair.fingers
    printed = float(FAULTS["finger_moved"][1].split(" lies ")[1].split(" um")[0])
    assert hand == pytest.approx(0.1725, abs=1e-9)
    assert printed == pytest.approx(hand, abs=1e-6)
