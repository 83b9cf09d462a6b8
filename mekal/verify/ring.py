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


def check_ring(gds_path, cell_name):
    """Failures of a lone guard-ring cell; an empty list when it passes."""
    layout, cell = read_cell(gds_path, cell_name)
    dbu = layout.dbu
    for name in ("Activ", "Metal1"):
        if region(layout, cell, name).is_empty():
            number, datatype = tech.LAYERS[name]
            raise RingCheckError(
                f"{gds_path}: cell {cell_name} has an empty layer {name} "
                f"({number}/{datatype})")
    failures = []

    # one net
    nets = pieces(layout, cell)
    nets.sort(key=lambda shapes: (shapes["Activ"].area(), shapes["Metal1"].area()),
              reverse=True)
    ring = nets[0]
    for shapes in nets[1:]:
        names = [name for name in CONDUCTORS if not shapes[name].is_empty()]
        box = db.Box()
        for name in names:
            box += shapes[name].bbox()
        failures.append(f"extra piece of {', '.join(names)} at {where(box, dbu)} "
                        f"is not connected to the ring")

    # closed Activ
    activ = ring["Activ"].merged()
    metal = ring["Metal1"].merged()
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
    for name, cover in (("Activ", activ), ("Metal1", metal)):
        stray = contacts.not_inside(cover)
        if not stray.is_empty():
            first = next(iter(stray.each())).bbox()
            count = stray.count()
            noun = "contact is" if count == 1 else "contacts are"
            failures.append(f"{count} {noun} not inside the ring's {name}, "
                            f"the first at {where(first, dbu)}")

    # port label
    texts = labels(layout, cell)
    if not texts:
        failures.append("no port label on a Metal1, Metal2 or Metal3 text layer")
    elif len(texts) > 1:
        names = ", ".join(text.string for _, text in texts)
        failures.append(f"{len(texts)} port labels ({names}), not one")
    for name, text in texts:
        point = db.Point(text.x, text.y)
        spot = f"({point.x * dbu:g}, {point.y * dbu:g}) um"
        if name != "Metal1.text":
            failures.append(f"port label {text.string} at {spot} is on {name}, "
                            f"not on the ring's Metal1")
        elif not any(polygon.inside(point) for polygon in metal.each()):
            failures.append(f"port label {text.string} at {spot} is not on the "
                            f"ring's Metal1")

    # implant or well
    select = region(layout, cell, "pSD")
    well = region(layout, cell, "NWell")
    under_select = not (activ & select).is_empty()
    under_well = not (activ & well).is_empty()
    if under_select and under_well:
        failures.append("both pSD and NWell lie over the ring, so it ties neither "
                        "the substrate nor the well")
    elif under_select:
        bare = activ - select
        if not bare.is_empty():
            failures.append(f"pSD leaves {area(bare, dbu)} of the ring's Activ bare "
                            f"within {where(bare.bbox(), dbu)}")
    elif under_well:
        bare = activ.hulls() - well
        if not bare.is_empty():
            failures.append(f"NWell leaves {area(bare, dbu)} of the ring and its "
                            f"interior bare within {where(bare.bbox(), dbu)}")
    else:
        failures.append("neither pSD nor NWell lies over the ring")
    return failures
