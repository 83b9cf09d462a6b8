# ============================================================================
# nets.py : conductor nets, port labels and exact centroids
# ============================================================================

from fractions import Fraction

import klayout.db as db

from mekal import tech
from mekal.verify.ring import RingCheckError, labels, layer_index


class CheckError(RingCheckError):
    """A cell that an asked check can't judge."""


# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------


class Nets:
    """KLayout's net extraction over named conductor layers of a flat cell."""

    def __init__(self, layout, cell, names):
        self.cell = cell
        self.dbu = layout.dbu
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        for name in names:
            index = layer_index(layout, name)
            if index is None:
                self.layers[name] = self.extractor.make_layer(name)
            else:
                self.layers[name] = self.extractor.make_layer(index, name)
        self.circuit = None

    def derive(self, name, region):
        """Register a layer made from the others, e.g. Activ without GatPoly."""
        self.extractor.register(region, name)
        self.layers[name] = region

    def join(self, *names):
        """Each layer to itself and to the next one in the chain."""
        for name in names:
            self.extractor.connect(self.layers[name])
        for lower, upper in zip(names, names[1:]):
            self.extractor.connect(self.layers[lower], self.layers[upper])

    def extract(self):
        self.extractor.extract_netlist()
        self.circuit = self.extractor.netlist().circuit_by_name(self.cell.name)

    def net_at(self, name, point):
        """Net of a layer under a point in database units, or None."""
        return self.extractor.probe_net(self.layers[name], point)

    def shapes(self, net, name):
        return self.extractor.shapes_of_net(net, self.layers[name], True)


# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------


def labelled(nets, layout, cell, name):
    """Nets under every label of a name, by cluster id; empty without a label.

    A label that lies on no metal of its text layer raises CheckError.
    """
    found = {}
    for text_layer, text in labels(layout, cell):
        if text.string != name:
            continue
        metal = text_layer.split(".")[0]
        net = nets.net_at(metal, db.Point(text.x, text.y))
        if net is None:
            spot = f"({text.x * layout.dbu:g}, {text.y * layout.dbu:g}) um"
            raise CheckError(f"the {name} label at {spot} on {text_layer} lies on no {metal}")
        found[net.cluster_id] = net
    return found


def label_names(layout, cell):
    return {text.string for _, text in labels(layout, cell)}


# ----------------------------------------------------------------------------
# Layers and messages
# ----------------------------------------------------------------------------


def need(layout, cell, names, check):
    """Flat regions of layers that a check needs; an empty one raises CheckError."""
    regions = {}
    for name in names:
        index = layer_index(layout, name)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        if region.is_empty():
            number, datatype = tech.LAYERS[name]
            raise CheckError(f"the layer {name} ({number}/{datatype}) is empty, and the "
                             f"{check} check needs it")
        regions[name] = region
    return regions


def um(value):
    """A length in um with at least three decimals and no rounding to them."""
    text = f"{float(value):.6f}".rstrip("0")
    whole, _, decimals = text.partition(".")
    return f"{whole}.{decimals.ljust(3, '0')}"


def where(box, dbu):
    box = box.to_dtype(dbu)
    return f"({um(box.left)}, {um(box.bottom)}, {um(box.right)}, {um(box.top)}) um"


# ----------------------------------------------------------------------------
# Centroids, exact in database units
# ----------------------------------------------------------------------------


def contour_moments(points):
    """Twice the signed area and six times its first moments of one contour."""
    area = moment_x = moment_y = 0
    for first, second in zip(points, points[1:] + points[:1]):
        cross = first.x * second.y - second.x * first.y
        area += cross
        moment_x += (first.x + second.x) * cross
        moment_y += (first.y + second.y) * cross
    return area, moment_x, moment_y


def moments(region):
    """Area and first moments of a region, each scaled as in contour_moments."""
    total = [0, 0, 0]
    for polygon in region.merged().each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for number, points in enumerate(contours):
            values = contour_moments(points)
            sign = 1 if values[0] > 0 else -1
            if number > 0:
                sign = -sign
            for index in range(3):
                total[index] += sign * values[index]
    return total


def centroid(region):
    """Area-weighted centroid of a region in database units, as fractions."""
    area, moment_x, moment_y = moments(region)
    if area == 0:
        raise ValueError("the centroid of an empty region")
    return Fraction(moment_x, 3 * area), Fraction(moment_y, 3 * area)


def middle(box):
    return Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2)


def grid_limit(dbu):
    """One grid step in database units, exactly."""
    return Fraction(str(tech.GRID)) / Fraction(str(dbu))


def offsets(what, centre, axis, reference, dbu):
    """Failures and measured offset of a centroid from the axis, in um."""
    limit = grid_limit(dbu)
    scale = Fraction(str(dbu))
    failures = []
    measured = []
    for value, target, words in ((centre[0], axis[0], ("left of", "right of")),
                                 (centre[1], axis[1], ("below", "above"))):
        offset = value - target
        measured.append(offset * scale)
        if abs(offset) > limit:
            word = words[0] if offset < 0 else words[1]
            failures.append(f"{what} lies {um(abs(offset) * scale)} um {word} {reference} "
                            f"(limit {um(limit * scale)} um)")
    return failures, measured


def signed(value):
    return ("+" if value >= 0 else "-") + um(abs(value))
