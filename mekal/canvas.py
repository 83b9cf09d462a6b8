# ============================================================================
# canvas.py : one cell's shapes, each on its net, written atomically
# ============================================================================

import math
import os
import tempfile

import klayout.db as db

from mekal import tech


class ShortError(RuntimeError):
    """A shape would touch or come within spacing of another net's shape."""


class Canvas:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)
        self.layers = {}
        self.conductors = {layer: [] for layer in tech.CONDUCTORS}
        self.labels = []
        self.ties = []

    # ------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------

    def layer(self, name):
        if name not in self.layers:
            number, datatype = tech.LAYERS[name]
            self.layers[name] = self.layout.layer(number, datatype)
        return self.layers[name]

    def box(self, layer, x1, y1, x2, y2, net=None, check=False):
        x1, x2 = sorted((tech.snap(x1), tech.snap(x2)))
        y1, y2 = sorted((tech.snap(y1), tech.snap(y2)))
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty {layer} box ({x1}, {y1}, {x2}, {y2})")
        if check and layer in self.conductors:
            self.check_clear(layer, (x1, y1, x2, y2), net)
        shape = db.DBox(x1, y1, x2, y2)
        self.cell.shapes(self.layer(layer)).insert(shape)
        if layer in self.conductors:
            self.conductors[layer].append(((x1, y1, x2, y2), net))
        return (x1, y1, x2, y2)

    def polygon(self, layer, points):
        poly = db.DPolygon([db.DPoint(tech.snap(x), tech.snap(y)) for x, y in points])
        self.cell.shapes(self.layer(layer)).insert(poly)

    def frame(self, layer, outer, inner, net=None):
        """A closed rectangular ring between two boxes, as four boxes."""
        ox1, oy1, ox2, oy2 = outer
        ix1, iy1, ix2, iy2 = inner
        self.box(layer, ox1, oy1, ox2, iy1, net)
        self.box(layer, ox1, iy2, ox2, oy2, net)
        self.box(layer, ox1, iy1, ix1, iy2, net)
        self.box(layer, ix2, iy1, ox2, iy2, net)

    # ------------------------------------------------------------------
    # Net awareness
    # ------------------------------------------------------------------

    def spacing(self, layer, first, second):
        least, wide_rule, wide = tech.CONDUCTORS[layer]
        value = tech.rule(least)
        if wide_rule is not None:
            widths = [min(b[2] - b[0], b[3] - b[1]) for b in (first, second)]
            if max(widths) > wide + 1e-9:
                value = tech.rule(wide_rule)
        return value

    def check_clear(self, layer, box, net):
        for other, other_net in self.conductors[layer]:
            if other_net == net:
                continue
            dx = max(other[0] - box[2], box[0] - other[2], 0.0)
            dy = max(other[1] - box[3], box[1] - other[3], 0.0)
            gap = math.hypot(dx, dy)
            if gap < self.spacing(layer, box, other) - 1e-6:
                raise ShortError(
                    f"{layer} wire of net {net} at {box} comes {gap:.3f} um from "
                    f"net {other_net} at {other}, under the spacing rule")

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------

    def label(self, net, layer, box):
        """Pin shape and text of a port on the metal that carries it."""
        if layer not in tech.METALS:
            raise ValueError(f"port {net}: labels go on Metal1 to Metal3, not {layer}")
        x1, y1, x2, y2 = box
        self.box(f"{layer}.pin", x1, y1, x2, y2)
        x = tech.snap((x1 + x2) / 2)
        y = tech.snap((y1 + y2) / 2)
        text = db.DText(net, db.DTrans(db.DVector(x, y)))
        self.cell.shapes(self.layer(f"{layer}.text")).insert(text)
        self.labels.append((net, layer, box))

    # ------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------

    def bbox(self):
        box = self.cell.dbbox()
        return (box.left, box.bottom, box.right, box.top)

    def write(self, path):
        """Write the GDS through a temporary file in the same folder."""
        folder = os.path.dirname(os.path.abspath(path))
        os.makedirs(folder, exist_ok=True)
        handle, temporary = tempfile.mkstemp(suffix=".gds", dir=folder)
        os.close(handle)
        try:
            self.layout.write(temporary)
            os.replace(temporary, path)
        except BaseException:
            if os.path.exists(temporary):
                os.unlink(temporary)
            raise
