# ============================================================================
# test_latchup.py : every device of a pair lies near its tie
# ============================================================================

import pytest

from mekal import tech
from mekal.primitives import diff_pair, guard_ring

STEP_BOUND = 0.25 * 0.5 * 2 ** 0.5


# distance bound on boxes with a known answer
@pytest.mark.parametrize("ties, expected", [
    ([(-1.0, 0.0, 0.0, 10.0)], 10.0),
    ([(-1.0, 0.0, 0.0, 10.0), (10.0, 0.0, 11.0, 10.0)], 5.0),
    ([(10.0, 0.0, 11.0, 10.0), (-1.0, 0.0, 0.0, 10.0)], 5.0),
])
def test_farthest_point(ties, expected):
    reach = guard_ring.farthest_from_tie([(0.0, 0.0, 10.0, 10.0)], ties)
    assert expected <= reach <= expected + STEP_BOUND + 1e-9


# quad rows just inside and just past LU.b
def test_tall_quad_inside_limit():
    record = diff_pair.DiffPair("tall", "n", 18.85, 1.0, 40, 2, ring=True)
    diff_pair.generate(record)


def test_tall_quad_past_limit():
    record = diff_pair.DiffPair("tall", "n", 18.9, 1.0, 40, 2, ring=True)
    with pytest.raises(tech.RuleError, match=r"^fingers, w: .*\(LU\.b\)"):
        diff_pair.generate(record)


def test_pmos_names_its_rule():
    record = diff_pair.DiffPair("tall", "p", 18.9, 1.0, 40, 2, ring=True)
    with pytest.raises(tech.RuleError, match=r"\(LU\.a\)"):
        diff_pair.generate(record)
