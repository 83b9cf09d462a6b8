# ============================================================================
# enclosure.py : a closed guard ring around every device
# ============================================================================

import klayout.db as db

from mekal.verify.nets import CheckError, need, where


def opening_of(polygon):
    """The holes of one polygon, as a region."""
    opening = db.Region()
    for hole in range(polygon.holes()):
        opening.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return opening


def check_enclosure(layout, cell):
    """Failures of the guard ring and the devices it must enclose.

    Ties are merged Activ polygons that no GatPoly crosses, devices those
    that GatPoly crosses. The guard ring is the tie with the largest
    bounding box.
    """
    regions = need(layout, cell, ("Activ", "GatPoly"), "ring")
    activ = regions["Activ"].merged()
    devices = activ.overlapping(regions["GatPoly"])
    ties = activ.not_overlapping(regions["GatPoly"])
    if devices.is_empty():
        raise CheckError("no GatPoly crosses Activ, so the cell has no device to enclose")
    if ties.is_empty():
        raise CheckError("every Activ is crossed by GatPoly, so the cell has no guard ring")
    dbu = layout.dbu

    def size(polygon):
        box = polygon.bbox()
        return (box.area(), -box.left, -box.bottom)

    ring = max(ties.each(), key=size)
    if ring.holes() == 0:
        return [f"the guard ring's Activ at {where(ring.bbox(), dbu)} has no hole, so the "
                f"ring is open"], []

    failures = []
    outside = devices.not_inside(opening_of(ring))
    for device in sorted(outside.each(), key=lambda polygon: (polygon.bbox().left,
                                                               polygon.bbox().bottom)):
        failures.append(f"device Activ at {where(device.bbox(), dbu)} lies outside the "
                        f"guard ring's opening")
    count = devices.count()
    noun = "device" if count == 1 else "devices"
    notes = [f"guard ring at {where(ring.bbox(), dbu)} encloses {count - outside.count()} "
             f"of {count} {noun}"]
    return failures, notes
