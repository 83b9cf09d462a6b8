# ============================================================================
# connect.py : conductor nets of a drawn cell, for the tests
# ============================================================================

import klayout.db as db

from mekal import tech

# each cut joins the metal below it to the metal above it
JOINS = [
    ("Activ", "Cont", "Metal1"),
    ("GatPoly", "Cont", "Metal1"),
    ("Metal1", "Via1", "Metal2"),
    ("Metal2", "Via2", "Metal3"),
    ("Metal3", "Via3", "Metal4"),
    ("Metal4", "Via4", "Metal5"),
    ("Metal5", "TopVia1", "TopMetal1"),
]


class Nets:
    """Nets of a cell's conductors, found by KLayout's net extraction."""

    def __init__(self, layout, cell):
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.regions = {}
        for name in {name for join in JOINS for name in join}:
            index = layout.find_layer(*tech.LAYERS[name])
            if index is None:
                index = layout.layer(*tech.LAYERS[name])
            self.regions[name] = self.extractor.make_layer(index, name)
        for lower, cut, upper in JOINS:
            for name in (lower, cut, upper):
                self.extractor.connect(self.regions[name])
            self.extractor.connect(self.regions[lower], self.regions[cut])
            self.extractor.connect(self.regions[cut], self.regions[upper])
        self.extractor.extract_netlist()

    def at(self, layer, x, y):
        """Cluster id of the net under a point of a layer, or None."""
        net = self.extractor.probe_net(self.regions[layer], db.DPoint(x, y))
        return None if net is None else net.cluster_id


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
