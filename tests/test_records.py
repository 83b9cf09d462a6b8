# ============================================================================
# test_records.py : parameter records refuse what breaks a rule
# ============================================================================

import dataclasses

import pytest

from mekal.devices import mos
from mekal.primitives.diff_pair import DiffPair
from mekal.primitives.guard_ring import GuardRing
from mekal.tech import RuleError

TRACKS_W = mos.least_w_for_tracks(3)

PAIR = dict(name="pair", type="n", w=1.2, l=0.45, fingers=2, rows=1, dummies=1)
RING = dict(name="ring", kind="substrate", inner_w=1.0, inner_h=1.0, width=0.30)


def assert_names(message, parameter, wording):
    """The message opens with the parameter, then names the rule."""
    named = [part.strip() for part in message.split(":")[0].split(",")]
    assert named[0] == parameter, message
    assert wording in message, message


# ----------------------------------------------------------------------------
# Differential pair
# ----------------------------------------------------------------------------

# changes to PAIR, parameter named first, part of the rule's wording
PAIR_REFUSED = {
    "l_n_under":        (dict(type="n", l=0.445),            "l",          "Gat.a3"),
    "l_p_under":        (dict(type="p", l=0.395),            "l",          "Gat.a4"),
    "l_off_grid":       (dict(l=0.452),                      "l",          "5 nm grid"),
    "w_under_tracks":   (dict(w=round(TRACKS_W - 0.005, 3)), "w",          "Mn.b"),
    "w_under_kit":      (dict(w=0.295),                      "w",          "least W"),
    "w_off_grid":       (dict(w=1.202),                      "w",          "5 nm grid"),
    "fingers_3_row":    (dict(fingers=3, rows=1),            "fingers",    "ABBA"),
    "fingers_0_row":    (dict(fingers=0, rows=1),            "fingers",    "ABBA"),
    "fingers_3_quad":   (dict(fingers=3, rows=2),            "fingers",    "quad"),
    "fingers_0_quad":   (dict(fingers=0, rows=2),            "fingers",    "quad"),
    "rows_3":           (dict(rows=3),                       "rows",       "quad"),
    "dummies_0":        (dict(dummies=0),                    "dummies",    "dummy"),
    "type_unknown":     (dict(type="q"),                     "type",       "n or p"),
    "ring_width_under": (dict(ring_width=0.295),             "ring_width", "Cnt.a"),
    "kit_wrong":        (dict(kit="nokit"),                  "kit",        "ihp-sg13g2"),
}

PAIR_ACCEPTED = {
    "l_n_least":     dict(type="n", l=0.45),
    "l_p_least":     dict(type="p", l=0.40),
    "w_tracks":      dict(w=TRACKS_W),
    "fingers_2_row": dict(fingers=2, rows=1),
    "fingers_2_quad": dict(fingers=2, rows=2),
    "fingers_4_quad": dict(fingers=4, rows=2),
    "dummies_1":     dict(dummies=1),
    "type_p":        dict(type="p", l=0.40),
    "ring_width":    dict(ring_width=0.30),
    "kit":           dict(kit="ihp-sg13g2"),
}


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

RING_REFUSED = {
    "kind_unknown":     (dict(kind="deep"),                                  "kind",    "substrate"),
    "width_under":      (dict(width=0.295),                                  "width",   "Cnt.a"),
    "sub_inner_w":      (dict(kind="substrate", inner_w=0.365),              "inner_w", "pSD.b"),
    "sub_inner_h":      (dict(kind="substrate", inner_h=0.365),              "inner_h", "pSD.b"),
    "nw_inner_w":       (dict(kind="nwell", inner_w=0.205),                  "inner_w", "Act.b"),
    "nw_inner_h":       (dict(kind="nwell", inner_h=0.205),                  "inner_h", "Act.b"),
    "sub_area_under":   (dict(kind="substrate", inner_w=0.56, inner_h=0.555), "inner_w", "pSD.l"),
    "nw_area_under":    (dict(kind="nwell", inner_w=0.30, inner_h=0.495),     "inner_w", "Act.e"),
    "kit_wrong":        (dict(kit="nokit"),                                  "kit",     "ihp-sg13g2"),
}

RING_ACCEPTED = {
    "width_least":   dict(width=0.30),
    "sub_inner_w":   dict(kind="substrate", inner_w=0.37, inner_h=1.0),
    "sub_inner_h":   dict(kind="substrate", inner_w=1.0, inner_h=0.37),
    "nw_inner_w":    dict(kind="nwell", inner_w=0.21, inner_h=1.0),
    "nw_inner_h":    dict(kind="nwell", inner_w=1.0, inner_h=0.21),
    "sub_area":      dict(kind="substrate", inner_w=0.56, inner_h=0.56),
    "nw_area":       dict(kind="nwell", inner_w=0.30, inner_h=0.50),
    "kit":           dict(kit="ihp-sg13g2"),
}


REFUSED = {**{f"pair_{k}": (DiffPair, PAIR, *v) for k, v in PAIR_REFUSED.items()},
           **{f"ring_{k}": (GuardRing, RING, *v) for k, v in RING_REFUSED.items()}}
ACCEPTED = {**{f"pair_{k}": (DiffPair, PAIR, v) for k, v in PAIR_ACCEPTED.items()},
            **{f"ring_{k}": (GuardRing, RING, v) for k, v in RING_ACCEPTED.items()}}


@pytest.mark.parametrize("record_class, base, change, parameter, wording", REFUSED.values(),
                         ids=REFUSED.keys())
def test_refused(record_class, base, change, parameter, wording):
    with pytest.raises(RuleError) as caught:
        record_class(**{**base, **change})
    assert_names(str(caught.value), parameter, wording)


@pytest.mark.parametrize("record_class, base, change", ACCEPTED.values(), ids=ACCEPTED.keys())
def test_accepted(record_class, base, change):
    record = record_class(**{**base, **change})
    for name, value in change.items():
        assert getattr(record, name) == value


# ----------------------------------------------------------------------------
# Frozen records
# ----------------------------------------------------------------------------


def test_sweep_records_frozen(sweep_record):
    with pytest.raises(dataclasses.FrozenInstanceError):
        sweep_record.name = "renamed"
    field = [f.name for f in dataclasses.fields(sweep_record)][1]
    with pytest.raises(dataclasses.FrozenInstanceError):
        setattr(sweep_record, field, getattr(sweep_record, field))
