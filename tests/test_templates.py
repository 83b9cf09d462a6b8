# ============================================================================
# test_templates.py : subcircuits rendered from the sweep records
# ============================================================================

import re

import pytest

from mekal.netlist import number
from mekal.primitives import GENERATORS
from mekal.primitives.diff_pair import SIDES, DiffPair, strip_nets
from mekal.primitives.guard_ring import GuardRing

from conftest import kind_of

END_NETS = {"OUTP", "OUTN", "TAIL"}

# ----------------------------------------------------------------------------
# Deck reading
# ----------------------------------------------------------------------------


def deck(record):
    module = GENERATORS[kind_of(record)][1]
    lines = [line.strip() for line in module.netlist(record).splitlines()]
    return [line for line in lines if line and not line.startswith("*")]


def parameters(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def devices(lines, prefix):
    return [line.split() for line in lines if re.match(rf"{prefix}\d*\s", line)]


# ----------------------------------------------------------------------------
# Every record
# ----------------------------------------------------------------------------


def test_subckt_ports(sweep_record):
    lines = deck(sweep_record)
    assert lines[0].split() == [".subckt", sweep_record.name] + sweep_record.ports


def test_ends_closes(sweep_record):
    lines = deck(sweep_record)
    assert lines[-1].split() == [".ends", sweep_record.name]
    assert sum(line.startswith(".subckt") for line in lines) == 1
    assert sum(line.startswith(".ends") for line in lines) == 1


def test_ring_ports(ring_record):
    assert ring_record.net == {"substrate": "VSS", "nwell": "VDD"}[ring_record.kind]
    tie = ["B"] if ring_record.own_tie else []
    assert ring_record.ports == ["D", "G", "S"] + tie + [ring_record.net]


def test_ring_without_device():
    record = GuardRing("lone", "substrate", 1.0, 1.0)
    lines = deck(record)
    assert lines == [".subckt lone VSS", ".ends lone"]


# ----------------------------------------------------------------------------
# Guarded device
# ----------------------------------------------------------------------------


def test_ring_device(ring_record):
    found = devices(deck(ring_record), "XM")
    assert len(found) == 1
    fields = found[0]
    bulk = "B" if ring_record.own_tie else ring_record.net
    assert fields[1:6] == ["D", "G", "S", bulk, ring_record.model]
    values = parameters(fields[6:])
    assert values["w"] == f"{number(ring_record.fingers * ring_record.w)}u"
    assert values["l"] == f"{number(ring_record.l)}u"
    assert values["ng"] == str(ring_record.fingers)


def test_ring_dummies(ring_record):
    dummies = devices(deck(ring_record), "XD")
    bulk = "B" if ring_record.own_tie else ring_record.net
    last = "S" if ring_record.fingers % 2 == 0 else "D"
    assert sorted(fields[1] for fields in dummies) == sorted(["S", last])
    for fields in dummies:
        drain, gate, source, body = fields[1:5]
        assert drain == source, fields
        assert gate == body == bulk, fields
        assert fields[5] == ring_record.model, fields


# ----------------------------------------------------------------------------
# Differential pair devices
# ----------------------------------------------------------------------------


def test_pair_ports(pair_record):
    assert pair_record.ports == ["INP", "INN", "OUTP", "OUTN", "TAIL", "B"]


def test_dummy_count(pair_record):
    dummies = devices(deck(pair_record), "XD")
    assert len(dummies) == 2 * pair_record.dummies * len(pair_record.islands())


def test_dummy_connections(pair_record):
    dummies = devices(deck(pair_record), "XD")
    assert dummies
    for fields in dummies:
        drain, gate, source, bulk = fields[1:5]
        assert drain == source, fields
        assert drain in END_NETS, fields
        assert gate == bulk == "B", fields
        assert fields[5] == pair_record.model, fields


def test_dummy_nets_are_end_strips(pair_record):
    expected = []
    for _, pattern in pair_record.islands():
        strips = strip_nets(pattern)
        expected += [strips[0], strips[-1]] * pair_record.dummies
    drains = [fields[1] for fields in devices(deck(pair_record), "XD")]
    assert sorted(drains) == sorted(expected)


@pytest.mark.parametrize("side", ["A", "B"])
def test_side_device(pair_record, side):
    gate, drain = SIDES[side]
    found = devices(deck(pair_record), f"X{side}")
    assert len(found) == 1
    fields = found[0]
    assert fields[1:6] == [drain, gate, "TAIL", "B", pair_record.model]
    values = parameters(fields[6:])
    assert values["w"] == f"{number(pair_record.fingers * pair_record.w)}u"
    assert values["l"] == f"{number(pair_record.l)}u"
    assert values["ng"] == str(pair_record.fingers)


# ----------------------------------------------------------------------------
# Strip nets
# ----------------------------------------------------------------------------

PATTERNS = ["AB", "BA", "ABBA", "ABBAABBA", "ABBA" * 5,
            "AABB", "BBAA", "AAABBB", "AAAABBBB", "BBBBAAAA"]


def check_strips(pattern):
    strips = strip_nets(list(pattern))
    assert len(strips) == len(pattern) + 1
    for index, side in enumerate(pattern):
        drain = SIDES[side][1]
        assert {strips[index], strips[index + 1]} == {drain, "TAIL"}, (pattern, strips)
    for index in range(1, len(pattern)):
        if pattern[index] != pattern[index - 1]:
            assert strips[index] == "TAIL", (pattern, strips)


@pytest.mark.parametrize("pattern", PATTERNS)
def test_strip_nets(pattern):
    check_strips(pattern)


def test_strip_nets_of_sweep(pair_record):
    for _, pattern in pair_record.islands():
        check_strips("".join(pattern))


# ----------------------------------------------------------------------------
# Drain balance of the islands
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("rows", [1, 2])
@pytest.mark.parametrize("fingers", [2, 4, 6, 8, 10, 12])
def test_islands_balance_the_drains(fingers, rows):
    record = DiffPair(name="balance", type="n", w=2.0, l=1.0, fingers=fingers, rows=rows)
    ends = []
    inner = []
    for _, pattern in record.islands():
        strips = strip_nets(pattern)
        ends += [strips[0], strips[-1]]
        inner += strips[1:-1]
    for nets in (ends, inner, record.dummy_nets()):
        assert nets.count("OUTP") == nets.count("OUTN"), (fingers, rows, nets)

    # one finger a pitch, the islands of a row side by side
    places = {"A": [], "B": []}
    for index, (row, pattern) in enumerate(record.islands()):
        offset = index * (fingers + 1) if rows == 1 else 0
        for place, side in enumerate(pattern):
            places[side].append(offset + place)
    assert len(places["A"]) == len(places["B"]) == fingers
    assert sum(places["A"]) == sum(places["B"])
