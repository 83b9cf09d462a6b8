# ============================================================================
# test_mirror.py : finger orders, mirror records and the mirror template
# ============================================================================

import itertools
import re

import pytest

from mekal import place, tech
from mekal.devices import mos
from mekal.primitives import current_mirror
from mekal.primitives.current_mirror import CurrentMirror

BASE = dict(name="mirror", type="n", w=1.2, l=0.45, fingers=2, ratio=4, cas_w=0.7,
            cas_l=0.45)
DRAINS = {"A": "X1", "B": "X2"}


def runs(pattern):
    """Lengths of the runs of one side, with a flag for the two end runs."""
    groups = [len(list(group)) for _, group in itertools.groupby(pattern)]
    return [(length, index in (0, len(groups) - 1)) for index, length in enumerate(groups)]


# ----------------------------------------------------------------------------
# Finger orders
# ----------------------------------------------------------------------------

CENTROID = [(2, 2), (2, 8), (2, 6), (4, 4), (4, 16), (6, 6), (2, 16), (8, 8), (4, 8)]


@pytest.mark.parametrize("count_a, count_b", CENTROID)
def test_centroid_pattern(count_a, count_b):
    pattern = place.centroid(count_a, count_b)
    assert pattern == pattern[::-1]
    assert pattern.count("A") == count_a and pattern.count("B") == count_b
    assert place.centre_of(pattern, "A") == 0 == place.centre_of(pattern, "B")
    for length, at_end in runs(pattern):
        assert at_end or length % 2 == 0, "".join(pattern)
    place.strip_nets(pattern, DRAINS, "VS")


@pytest.mark.parametrize("count_a, count_b", [(1, 1), (1, 3), (3, 3), (1, 2), (3, 9), (5, 2)])
def test_interdigitated_pattern(count_a, count_b):
    pattern = place.interdigitated(count_a, count_b)
    assert pattern.count("A") == count_a and pattern.count("B") == count_b
    for length, at_end in runs(pattern):
        assert at_end or length % 2 == 0, "".join(pattern)
    place.strip_nets(pattern, DRAINS, "VS")


@pytest.mark.parametrize("count_a, count_b", [(1, 4), (3, 3), (2, 3), (0, 4)])
def test_centroid_refuses_odd_counts(count_a, count_b):
    with pytest.raises(tech.RuleError, match="even count"):
        place.centroid(count_a, count_b)


@pytest.mark.parametrize("pattern", ["ABA", "BAAAB", "AABAA"])
def test_lone_inner_finger_refused(pattern):
    with pytest.raises(ValueError, match="drain between two sides"):
        place.strip_nets(list(pattern), DRAINS, "VS")


def test_centre_of_by_hand():
    # ABBB: A at -1.5 pitches, B at (-0.5 + 0.5 + 1.5) / 3 = +0.5
    assert place.centre_of(list("ABBB"), "A") == -1.5
    assert place.centre_of(list("ABBB"), "B") == 0.5
    assert place.centre_of(list("BBBA"), "A") == 1.5


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

TRACKS_3 = mos.least_w_for_tracks(3)
TRACKS_2 = mos.least_w_for_tracks(2)

REFUSED = {
    "odd_centroid":     (dict(fingers=3),                                "fingers"),
    "no_finger":        (dict(fingers=0, pattern="interdigitated"),     "fingers"),
    "ratio_zero":       (dict(ratio=0),                                  "fingers"),
    "ratio_half":       (dict(ratio=0.5),                                "ratio"),
    "pattern_unknown":  (dict(pattern="spiral"),                         "pattern"),
    "w_under_tracks":   (dict(w=round(TRACKS_3 - 0.005, 3)),             "w"),
    "cas_w_under":      (dict(cas_w=round(TRACKS_2 - 0.005, 3)),         "cas_w"),
    "l_under":          (dict(l=0.445),                                  "l"),
    "cas_l_under_p":    (dict(type="p", l=0.4, cas_l=0.395),             "cas_l"),
    "type_unknown":     (dict(type="x"),                                 "type"),
    "ring_text":        (dict(ring="yes"),                               "ring"),
    "ring_width_under": (dict(ring_width=0.295),                         "ring_width"),
    "kit_unknown":      (dict(kit="nokit"),                              "kit"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_bad_record_refused(case):
    change, parameter = REFUSED[case]
    with pytest.raises(tech.RuleError) as caught:
        CurrentMirror(**dict(BASE, **change))
    assert re.match(rf"{parameter}[:, ]", str(caught.value)), str(caught.value)


@pytest.mark.parametrize("w, cas_w", [(TRACKS_3, TRACKS_2)])
def test_least_widths_accepted(w, cas_w):
    CurrentMirror(**dict(BASE, w=w, cas_w=cas_w))


# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line.startswith("X")}


def test_template_devices(mirror_record):
    found = devices(current_mirror.netlist(mirror_record))
    f, n, c = mirror_record.fingers, mirror_record.ratio, mirror_record.cascode_fingers
    assert found["XM1"][1:5] == ["X1", "IN", "VS", "B"]
    assert found["XM2"][1:5] == ["X2", "IN", "VS", "B"]
    assert found["XC1"][1:5] == ["IN", "VCAS", "X1", "B"]
    assert found["XC2"][1:5] == ["OUT", "VCAS", "X2", "B"]
    assert found["XM1"][8] == f"ng={f}" and found["XM2"][8] == f"ng={f * n}"
    assert found["XC1"][8] == f"ng={c}" and found["XC2"][8] == f"ng={c * n}"


def test_template_dummies_on_end_strips(mirror_record):
    found = devices(current_mirror.netlist(mirror_record))
    dummies = [found[name][1:5] for name in sorted(found) if name.startswith("XD")]
    ends = [(strips[0], strips[-1]) for _, _, _, strips, _, _ in mirror_record.rows()]
    expected = [[net, "B", net, "B"] for pair in ends for net in pair]
    assert dummies == expected


def test_pattern_of_sweep(mirror_record):
    pattern = mirror_record.mirror_pattern()
    assert pattern.count("A") == mirror_record.fingers
    assert pattern.count("B") == mirror_record.fingers * mirror_record.ratio
    if mirror_record.pattern == "centroid":
        assert place.centre_of(pattern, "A") == 0 == place.centre_of(pattern, "B")
