# ============================================================================
# conftest.py : sweep records and written views shared by tests
# ============================================================================

from pathlib import Path

import klayout.db as db
import pytest

from mekal import sweep
from mekal.primitives import GENERATORS

ROOT = Path(__file__).resolve().parents[1]
SWEEP = ROOT / "designs" / "primitives" / "sweep.toml"
CASES = Path(__file__).resolve().parent / "cases"

# ----------------------------------------------------------------------------
# Sweep records, by fixture name
# ----------------------------------------------------------------------------

RECORDS = sweep.load(SWEEP)

SELECTIONS = {
    "sweep_record":       lambda kind, record: True,
    "pair_record":        lambda kind, record: kind == "diff_pair",
    "ringed_record":      lambda kind, record: kind == "guard_ring" or getattr(record, "ring", False),
    "ring_record":        lambda kind, record: kind == "guard_ring",
    "mos_record":         lambda kind, record: kind not in ("guard_ring", "cap_array") or
                                                   (kind == "guard_ring" and bool(record.device)),
    "mirror_record":      lambda kind, record: kind == "current_mirror",
    "switch_record":      lambda kind, record: kind == "switch",
    "caps_record":        lambda kind, record: kind == "cap_array",
}


def pytest_generate_tests(metafunc):
    # a selection without records must fail at collection, not skip
    for fixture, wanted in SELECTIONS.items():
        if fixture in metafunc.fixturenames:
            chosen = [record for kind, record in RECORDS if wanted(kind, record)]
            if not chosen:
                raise pytest.UsageError(f"{SWEEP} holds no record for {fixture}")
            metafunc.parametrize(fixture, chosen, ids=[r.name for r in chosen])


def device_type(record):
    """n or p, of a record's devices or of a ring's guarded row."""
    return record.device if kind_of(record) == "guard_ring" else record.type


def kind_of(record):
    for kind, (record_class, _) in GENERATORS.items():
        if isinstance(record, record_class):
            return kind
    raise KeyError(type(record).__name__)


# ----------------------------------------------------------------------------
# Written views
# ----------------------------------------------------------------------------


@pytest.fixture(scope="session")
def written_gds(tmp_path_factory):
    """Generate a record once, write its GDS and return the read-back layout."""
    folder = tmp_path_factory.mktemp("gds")
    cache = {}

    def read(record):
        if record.name not in cache:
            module = GENERATORS[kind_of(record)][1]
            path = folder / f"{record.name}.gds"
            module.generate(record).write(str(path))
            layout = db.Layout()
            layout.read(str(path))
            cache[record.name] = layout
        return cache[record.name]

    return read


# ----------------------------------------------------------------------------
# Datasheet generators
# ----------------------------------------------------------------------------


def refused(generator, build, out, capsys):
    """A generator's run that must exit 1, write nothing and say why."""
    code = generator.main(["--build", str(build), "--out", str(out)])
    _, err = capsys.readouterr()
    assert code == 1
    assert not out.exists()
    return err


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

PENDING = ROOT / "signoff" / "pending"


def listed_misses(path=PENDING):
    """Test ids of the miss: rows of signoff/pending, with their reasons."""
    misses = {}
    for line in path.read_text().splitlines():
        if not line.startswith("miss:"):
            continue
        key, _, reason = line.partition(" ")
        test_id = key[len("miss:"):]
        if test_id != "*":
            misses[test_id] = reason.strip()
    return misses


def mark_misses(items, misses):
    """Mark each listed miss as an expected failure; return the ids found.

    Only a failed assertion counts as the miss, so a crash, a missing tool or
    a patch that no longer applies fails the run. A listed miss that passes
    fails it too, so that its row leaves signoff/pending.
    """
    found = set()
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=misses[item.nodeid], strict=True,
                                              raises=AssertionError))
            found.add(item.nodeid)
    return found


def pytest_collection_modifyitems(config, items):
    misses = listed_misses()
    found = mark_misses(items, misses)
    unknown = sorted(set(misses) - found)
    whole = set(config.args) <= set(config.getini("testpaths"))
    if unknown and whole and not config.getoption("keyword"):
        raise pytest.UsageError(f"signoff/pending lists misses that no test has: "
                                f"{', '.join(unknown)}")
