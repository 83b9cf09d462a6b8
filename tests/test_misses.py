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


# ----------------------------------------------------------------------------
# Expected failures
# ----------------------------------------------------------------------------

MARKING = '''\
import importlib.util

spec = importlib.util.spec_from_file_location("project_conftest", {conftest!r})
project = importlib.util.module_from_spec(spec)
spec.loader.exec_module(project)


def pytest_collection_modifyitems(config, items):
    ids = ("test_cases.py::test_asserts", "test_cases.py::test_raises",
           "test_cases.py::test_passes")
    project.mark_misses(items, {{test_id: "a listed miss" for test_id in ids}})
'''

CASES = '''\
def test_asserts():
    assert 1 == 2


def test_raises():
    raise RuntimeError("not the listed failure")


def test_passes():
    pass
'''


def test_only_a_failed_assertion_counts_as_a_listed_miss(tmp_path):
    (tmp_path / "conftest.py").write_text(MARKING.format(conftest=str(ROOT / "tests" / "conftest.py")))
    (tmp_path / "test_cases.py").write_text(CASES)
    result = subprocess.run([sys.executable, "-m", "pytest", "-o", "addopts=", "-p", "no:cacheprovider",
                             "-p", "no:xdist", "-rA", "-q", "test_cases.py"],
                            cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout[-2000:])
    outcomes = {line.split()[1]: line.split()[0] for line in result.stdout.splitlines()
                if line.startswith(("XFAIL ", "FAILED ", "PASSED ", "XPASS "))}
    assert outcomes == {"test_cases.py::test_asserts": "XFAIL",
                        "test_cases.py::test_raises": "FAILED",
                        "test_cases.py::test_passes": "FAILED"}
    assert result.returncode == 1
