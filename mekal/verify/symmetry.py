# ============================================================================
# symmetry.py : centroids of a pair's sides and a cap array's groups
# ============================================================================

import re

import klayout.db as db

from mekal.verify.nets import (CheckError, Nets, centroid, label_names, labelled, middle,
                               need, offsets, signed, where)

SIDES = ("INP", "INN")
GROUP = re.compile(r"TOP([1-9][0-9]*)")

# conductors from the gates up to the label metals
LOWER = ("GatPoly", "Activ", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
UPPER = ("Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "MIM")


def lower_nets(layout, cell, names):
    """Nets from GatPoly and the diffusion up to Metal3, not yet extracted."""
    nets = Nets(layout, cell, names)
    layers = nets.layers
    nets.derive("Diffusion", layers["Activ"] - layers["GatPoly"])
    nets.join("GatPoly", "Cont")
    nets.join("Diffusion", "Cont")
    nets.join("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
    return nets


def merged_nets(found, names):
    """Failures for labels of different names that sit on one net."""
    failures = []
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if set(found[first]) & set(found[second]):
                failures.append(f"{first} and {second} are one net")
    return failures


def split_nets(found):
    return [f"the {name} labels lie on {len(nets)} separate nets"
            for name, nets in found.items() if len(nets) > 1]


# ----------------------------------------------------------------------------
# Differential pair
# ----------------------------------------------------------------------------


def check_pair(layout, cell):
    """Failures and measured offsets of the two sides' gate centroids."""
    regions = need(layout, cell, ("GatPoly", "Activ", "Cont", "Metal1"), "pair")
    gates = regions["GatPoly"] & regions["Activ"]
    if gates.is_empty():
        raise CheckError("no GatPoly crosses Activ, so the pair has no gate")
    nets = lower_nets(layout, cell, LOWER)
    nets.extract()

    found = {}
    for side in SIDES:
        found[side] = labelled(nets, layout, cell, side)
        if not found[side]:
            raise CheckError(f"no {side} label on Metal1 to Metal3, so the pair's "
                             f"{side} side can't be found")
    failures = merged_nets(found, SIDES) + split_nets(found)

    axis = middle(gates.bbox())
    notes = []
    for side in SIDES:
        own = db.Region()
        for net in found[side].values():
            own += nets.shapes(net, "GatPoly")
        own &= regions["Activ"]
        if own.is_empty():
            raise CheckError(f"the {side} net reaches no gate (GatPoly over Activ)")
        found_failures, measured = offsets(f"{side} gate centroid", centroid(own), axis,
                                           "the pair's axis", layout.dbu)
        failures += found_failures
        notes.append(f"{side} gate centroid at ({signed(measured[0])}, "
                     f"{signed(measured[1])}) um from the pair's axis")
    return failures, notes


# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------


def cap_nets(layout, cell):
    """Nets of the array: top plates up TopVia1 to TopMetal1 and down to Metal3."""
    nets = lower_nets(layout, cell, LOWER + UPPER)
    layers = nets.layers

    # a TopVia1 over MIM lands on the top plate, any other on Metal5
    nets.derive("TopVia1.plate", layers["TopVia1"].overlapping(layers["MIM"]))
    nets.derive("TopVia1.metal", layers["TopVia1"].not_overlapping(layers["MIM"]))
    nets.join("MIM", "TopVia1.plate", "TopMetal1", "TopVia1.metal", "Metal5", "Via4",
              "Metal4", "Via3", "Metal3")
    nets.extract()
    return nets


def group_names(layout, cell):
    """TOP1 to TOPN, from the labels; a missing number raises CheckError."""
    numbers = sorted(int(match.group(1)) for match in map(GROUP.fullmatch,
                                                          label_names(layout, cell))
                     if match)
    if not numbers:
        raise CheckError("no TOP1 label on Metal1 to Metal3, so the array has no group")
    missing = sorted(set(range(1, numbers[-1] + 1)) - set(numbers))
    if missing:
        names = ", ".join(f"TOP{number}" for number in missing)
        raise CheckError(f"no label {names} among the groups TOP1 to TOP{numbers[-1]}")
    return [f"TOP{number}" for number in numbers]


def check_caps(layout, cell):
    """Failures and measured offsets of every group's unit centroid."""
    regions = need(layout, cell, ("MIM", "Metal5", "TopVia1", "TopMetal1"), "caps")
    units = regions["MIM"].merged()
    centre = middle(units.bbox())
    names = group_names(layout, cell)
    nets = cap_nets(layout, cell)

    found = {name: labelled(nets, layout, cell, name) for name in names}
    plates = {}
    for name in names:
        own = db.Region()
        for net in found[name].values():
            own += nets.shapes(net, "MIM")
        plates[name] = own.merged()
        if plates[name].is_empty():
            raise CheckError(f"the {name} net reaches no MIM unit")
    dummies = dummy_units(nets, units, found)

    failures = merged_nets(found, names) + split_nets(found)
    notes = []
    for name in names:
        if any(net.cluster_id in dummies for net in found[name].values()):
            failures.append(f"{name} is tied to the bottom plate BOT")
        own = plates[name]
        found_failures, measured = offsets(f"{name} unit centroid", centroid(own), centre,
                                           "the array's centre", layout.dbu)
        failures += found_failures
        noun = "unit" if own.count() == 1 else "units"
        notes.append(f"{name} unit centroid of {own.count()} {noun} at "
                     f"({signed(measured[0])}, {signed(measured[1])}) um from the "
                     f"array's centre")
    count = sum(dummies.values())
    noun = "unit" if count == 1 else "units"
    notes.append(f"{count} dummy {noun} tied to BOT")
    return failures, notes


def dummy_units(nets, units, found):
    """Unit count of every net that ties top plates to a bottom plate.

    A unit on neither such a net nor a labelled group raises CheckError.
    """
    grouped = {cluster for nets_of_group in found.values() for cluster in nets_of_group}
    dummies = {}
    for net in nets.circuit.each_net():
        plates = nets.shapes(net, "MIM")
        if plates.is_empty():
            continue
        bottom = nets.shapes(net, "Metal5") & units
        if not bottom.is_empty():
            dummies[net.cluster_id] = plates.merged().count()
        elif net.cluster_id not in grouped:
            box = plates.bbox()
            count = plates.merged().count()
            noun = "unit lies" if count == 1 else "units lie"
            raise CheckError(f"{count} MIM {noun} within {where(box, nets.dbu)} in no "
                             f"labelled TOP group, and not tied to BOT")
    return dummies
