# ============================================================================
# ring.py : connection, closure, label and implant of a ring
# ============================================================================

import os

import klayout.db as db

from mekal import tech

CONDUCTORS = ("Activ", "Cont", "Metal1")
TEXTS      = ("Metal1.text", "Metal2.text", "Metal3.text")


class RingCheckError(ValueError):
    """A GDS file or cell that the ring check can't judge."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------


def read_cell(gds_path, cell_name):
    """The named cell of a GDS file, flattened in memory."""
    if not os.path.isfile(gds_path):
        raise RingCheckError(f"{gds_path}: no such file")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise RingCheckError(f"{gds_path}: not a readable GDS file ({reason})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RingCheckError(f"{gds_path}: no cell named {cell_name}")
    cell.flatten(True)
    return layout, cell


def layer_index(layout, name):
    return layout.find_layer(*tech.LAYERS[name])


def region(layout, cell, name):
    index = layer_index(layout, name)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def labels(layout, cell):
    """Port texts as (text layer, text) pairs."""
    found = []
    for name in TEXTS:
        index = layer_index(layout, name)
        if index is None:
            continue
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            found.append((name, text))
    return found


# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------


def pieces(layout, cell):
    """Shapes of each net of Activ, Cont and Metal1, by layer name."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in CONDUCTORS:
        index = layer_index(layout, name)
        if index is None:
            layers[name] = extractor.make_layer(name)
        else:
            layers[name] = extractor.make_layer(index, name)
    for name in CONDUCTORS:
        extractor.connect(layers[name])
    extractor.connect(layers["Activ"], layers["Cont"])
    extractor.connect(layers["Cont"], layers["Metal1"])
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(cell.name)
    found = []
    for net in circuit.each_net():
        shapes = {name: extractor.shapes_of_net(net, layers[name], True)
                  for name in CONDUCTORS}
        if any(not shapes[name].is_empty() for name in CONDUCTORS):
            found.append(shapes)
    return found


# ----------------------------------------------------------------------------
# Messages
# ----------------------------------------------------------------------------


def where(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:g}, {box.bottom:g}, {box.right:g}, {box.top:g}) um"


def area(shapes, dbu):
    return f"{shapes.area() * dbu * dbu:g} um2"


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------


def opening_of(activ):
    """The region that a ring's Activ encloses, empty for an open ring."""
    opening = db.Region()
    for polygon in activ.each():
        for hole in range(polygon.holes()):
            opening.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return opening


def check_ring(gds_path, cell_name):
    """Failures of a guard-ring cell; an empty list when it passes.

    The ring is the outermost net of Activ, Cont and Metal1. Whatever lies
    inside its opening is the guarded device, which LVS judges.
    """
    layout, cell = read_cell(gds_path, cell_name)
    dbu = layout.dbu
    for name in ("Activ", "Metal1"):
        if region(layout, cell, name).is_empty():
            number, datatype = tech.LAYERS[name]
            raise RingCheckError(
                f"{gds_path}: cell {cell_name} has an empty layer {name} "
                f"({number}/{datatype})")
    failures = []

    # the outermost net is the ring
    nets = pieces(layout, cell)
    nets.sort(key=lambda shapes: (shapes["Activ"].bbox().area(), shapes["Metal1"].area()),
              reverse=True)
    ring = nets[0]
    activ = ring["Activ"].merged()
    metal = ring["Metal1"].merged()
    opening = opening_of(activ)
    band = activ.hulls() - opening

    # one net
    for shapes in nets[1:]:
        names = [name for name in CONDUCTORS if not shapes[name].is_empty()]
        outside = [shapes[name] - opening for name in names]
        if all(part.is_empty() for part in outside):
            continue
        box = db.Box()
        for name in names:
            box += shapes[name].bbox()
        failures.append(f"extra piece of {', '.join(names)} at {where(box, dbu)} "
                        f"is not connected to the ring")

    # closed Activ
    polygons = list(activ.each())
    if len(polygons) != 1:
        failures.append(f"the ring's Activ is {len(polygons)} polygons joined through "
                        f"Metal1, not one")
    for polygon in polygons:
        holes = polygon.holes()
        if holes == 0:
            failures.append(f"the ring's Activ at {where(polygon.bbox(), dbu)} has no "
                            f"hole, so the ring is open")
        elif holes > 1:
            failures.append(f"the ring's Activ at {where(polygon.bbox(), dbu)} has "
                            f"{holes} holes, not one")

    # contacts
    contacts = region(layout, cell, "Cont")
    below = region(layout, cell, "Activ") + region(layout, cell, "GatPoly")
    floating = contacts.not_inside(below)
    if not floating.is_empty():
        first = next(iter(floating.each())).bbox()
        failures.append(f"{floating.count()} of the contacts lie on neither Activ nor "
                        f"GatPoly, the first at {where(first, dbu)}")
    on_ring = contacts.interacting(band)
    for name, cover in (("Activ", activ), ("Metal1", metal)):
        stray = on_ring.not_inside(cover)
        if not stray.is_empty():
            first = next(iter(stray.each())).bbox()
            count = stray.count()
            noun = "contact is" if count == 1 else "contacts are"
            failures.append(f"{count} {noun} not inside the ring's {name}, "
                            f"the first at {where(first, dbu)}")

    # port label
    found = []
    for name, text in labels(layout, cell):
        point = db.Point(text.x, text.y)
        on_metal = any(polygon.inside(point) for polygon in metal.each())
        over_band = any(polygon.inside(point) for polygon in band.each())
        if name == "Metal1.text" and on_metal:
            found.append(text)
        elif over_band:
            spot = f"({point.x * dbu:g}, {point.y * dbu:g}) um"
            failures.append(f"port label {text.string} at {spot} lies over the ring "
                            f"on {name}, not on the ring's Metal1")
    if not found:
        failures.append("no port label on the ring's Metal1")
    elif len(found) > 1:
        names = ", ".join(text.string for text in found)
        failures.append(f"{len(found)} port labels on the ring ({names}), not one")

    # implant or well
    select = region(layout, cell, "pSD")
    well = region(layout, cell, "NWell")
    under_select = not (activ & select).is_empty()
    under_well = not (activ & well).is_empty()
    if under_select and under_well:
        failures.append("both pSD and NWell lie over the ring, so it ties neither "
                        "the substrate nor the well")
    elif under_select or under_well:
        cover, layer = (select, "pSD") if under_select else (well, "NWell")
        bare = activ - cover
        if not bare.is_empty():
            failures.append(f"{layer} leaves {area(bare, dbu)} of the ring's Activ bare "
                            f"within {where(bare.bbox(), dbu)}")
    else:
        failures.append("neither pSD nor NWell lies over the ring")
    return failures
