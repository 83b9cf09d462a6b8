# ============================================================================
# test_misses.py : the miss: rows of signoff/pending that mark expected failures
# ============================================================================

import subprocess
import sys

from conftest import ROOT, listed_misses


def test_rows_are_read_by_test_id(tmp_path):
    path = tmp_path / "pending"
    path.write_text("unbuilt:x   not built\n"
                    "miss:tests/test_a.py::test_b[c]   fails for a reason\n"
                    "miss:*                            every listed case\n")
    assert listed_misses(path) == {"tests/test_a.py::test_b[c]": "fails for a reason"}


def test_every_listed_miss_is_a_collected_test():
    # the whole suite is collected, so a row that names no test stops it
    result = subprocess.run([sys.executable, "-m", "pytest", "-o", "addopts=", "--collect-only", "-q"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    collected = set(result.stdout.split())
    assert set(listed_misses()) <= collected
