# ============================================================================
# mirror.py : gate centroids of a current mirror's two devices
# ============================================================================

from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from mekal import place
from mekal.primitives.current_mirror import PATTERNS
from mekal.verify.nets import (CheckError, centroid, labelled, middle, need, offsets, signed,
                               where)
from mekal.verify.symmetry import LOWER, lower_nets, merged_nets, split_nets

PORTS   = ("IN", "OUT", "VS")
DEVICES = (("input", "IN"), ("output", "OUT"))

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------


@dataclass
class Channel:
    box: db.Box
    gate: int               # cluster ids of the GatPoly net and of the diffusion
    left: int               # nets on each side, None where there is no diffusion
    right: int


def channels_of(nets, gates):
    """Every gate with its own net and the diffusion nets just beside it."""
    found = []
    for polygon in gates.each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise CheckError(f"the gate within {where(box, nets.dbu)} is not a rectangle, "
                             f"so its source and drain can't be told")
        y = (box.bottom + box.top) // 2
        ids = []
        for name, point in (("GatPoly", box.center()),
                            ("Diffusion", db.Point(box.left - 1, y)),
                            ("Diffusion", db.Point(box.right + 1, y))):
            net = nets.net_at(name, point)
            ids.append(None if net is None else net.cluster_id)
        found.append(Channel(box, *ids))
    return found


def drain_of(channel, sources, dbu):
    """The side of a mirror finger that is not on VS."""
    spot = where(channel.box, dbu)
    if channel.left is None or channel.right is None:
        raise CheckError(f"the IN finger at {spot} has no diffusion on one of its sides")
    on_source = [side in sources for side in (channel.left, channel.right)]
    if on_source == [True, True]:
        raise CheckError(f"the IN finger at {spot} has VS on both sides, so it has no drain")
    if on_source == [False, False]:
        raise CheckError(f"the IN finger at {spot} has no side on VS, so its source and "
                         f"drain can't be told")
    return channel.right if on_source[0] else channel.left


def devices_of(channels, mirror, found, dbu):
    """Fingers of the input and the output device, by the port their drain reaches.

    X1 and X2 carry no label, so a drain net is told by the cascode finger
    that joins it to a labelled port, IN for the input and OUT for the output.
    """
    sources = set(found["VS"])
    fingers = {}
    for channel in mirror:
        fingers.setdefault(drain_of(channel, sources, dbu), []).append(channel)
    joined = {drain: set() for drain in fingers}
    for channel in channels:
        for drain, port in ((channel.left, channel.right), (channel.right, channel.left)):
            if drain in joined:
                joined[drain] |= {name for name, label in DEVICES if port in found[label]}

    devices = {}
    for drain, ports in joined.items():
        spot = where(fingers[drain][0].box, dbu)
        if len(ports) != 1:
            reach = "both IN and OUT" if ports else "neither IN nor OUT"
            raise CheckError(f"the drain of the IN finger at {spot} reaches {reach} through "
                             f"a cascode finger, so its device can't be told")
        device = ports.pop()
        if device in devices:
            raise CheckError(f"the {device} device's fingers have their drains on separate "
                             f"nets, one of them at {spot}")
        devices[device] = fingers[drain]
    for device, port in DEVICES:
        if device not in devices:
            raise CheckError(f"no IN finger has its drain joined to {port} through a "
                             f"cascode finger, so the {device} device can't be found")
    return devices


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------


def row_gates(regions, mirror):
    """Every gate over the Activ of the IN fingers, dummies included."""
    own = db.Region([channel.box for channel in mirror])
    row = regions["Activ"].merged().interacting(own)
    if row.count() != 1:
        raise CheckError(f"the IN fingers lie in {row.count()} Activ areas, so the mirror "
                         f"row can't be told")
    return (regions["GatPoly"] & regions["Activ"]).merged() & row


def expected_places(pattern, counts, gates):
    """Offset of each device's centroid from the row's axis, in database units.

    The centroid pattern puts both on the axis. The interdigitated pattern
    puts them where place.interdigitated sets their fingers, at the gate
    pitch from one end gate of the row to the other.
    """
    if pattern == "centroid":
        return {device: 0 for device in counts}
    order = place.interdigitated(counts["input"], counts["output"])
    centres = sorted(box.center().x for box in (polygon.bbox() for polygon in gates.each()))
    if len(centres) < 2:
        raise CheckError("the mirror row has one gate, so it has no gate pitch")
    pitch = Fraction(centres[-1] - centres[0], len(centres) - 1)
    return {device: place.centre_of(order, side) * pitch
            for device, side in (("input", "A"), ("output", "B"))}


def check_mirror(layout, cell, pattern="centroid"):
    """Failures and measured offsets of the input's and the output's gate centroids."""
    if pattern not in PATTERNS:
        raise CheckError(f"pattern '{pattern}' is not one of {', '.join(PATTERNS)}")
    regions = need(layout, cell, ("GatPoly", "Activ", "Cont", "Metal1"), "mirror")
    gates = (regions["GatPoly"] & regions["Activ"]).merged()
    if gates.is_empty():
        raise CheckError("no GatPoly crosses Activ, so the mirror has no gate")
    nets = lower_nets(layout, cell, LOWER)
    nets.extract()
    dbu = layout.dbu

    found = {}
    for port in PORTS:
        found[port] = labelled(nets, layout, cell, port)
        if not found[port]:
            raise CheckError(f"no {port} label on Metal1 to Metal3, so the mirror's {port} "
                             f"can't be found")
    failures = merged_nets(found, PORTS) + split_nets(found)

    channels = channels_of(nets, gates)
    mirror = [channel for channel in channels if channel.gate in found["IN"]]
    if not mirror:
        raise CheckError("the IN net reaches no gate (GatPoly over Activ), so the mirror "
                         "row can't be found")
    row = row_gates(regions, mirror)
    devices = devices_of(channels, mirror, found, dbu)
    counts = {device: len(fingers) for device, fingers in devices.items()}
    places = expected_places(pattern, counts, row)

    axis = middle(row.bbox())
    scale = Fraction(str(dbu))
    notes = []
    for device, _ in DEVICES:
        own = db.Region([channel.box for channel in devices[device]])
        target = (axis[0] + places[device], axis[1])
        reference = "the mirror row's axis"
        if pattern == "interdigitated":
            reference = (f"its interdigitated place at {signed(places[device] * scale)} um "
                         f"from the mirror row's axis")
        found_failures, measured = offsets(f"{device} gate centroid", centroid(own),
                                           target, reference, dbu)
        failures += found_failures
        noun = "finger" if counts[device] == 1 else "fingers"
        offset = (measured[0] + places[device] * scale, measured[1])
        notes.append(f"{device} gate centroid of {counts[device]} {noun} at "
                     f"({signed(offset[0])}, {signed(offset[1])}) um from the mirror row's "
                     f"axis")
    if pattern == "interdigitated":
        notes.append(f"interdigitated places at {signed(places['input'] * scale)} and "
                     f"{signed(places['output'] * scale)} um")
    return failures, notes
