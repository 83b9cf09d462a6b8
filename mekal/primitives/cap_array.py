# ============================================================================
# cap_array.py : common-centroid cap_cmim unit array in a ring of dummies
# ============================================================================
# The bottom plates are one Metal5 sheet (BOT). Each unit's top plate runs
# on TopMetal1 into the gap on its right, down a TopVia1 to a Metal5 island
# cut out of the sheet, and a Via4 to its group's Metal4 track. Every active
# row carries one track per group under the sheet, each between two Metal4
# shields on BOT. The tracks are all of one length and each drops to its
# group's Metal3 spine in the left dummy column.

from dataclasses import dataclass

import klayout.db as db

from mekal import place, tech
from mekal.canvas import Canvas
from mekal.devices import mim, via
from mekal.netlist import render

BOTTOM     = "BOT"
PIN_LENGTH = 1.0        # foot of a spine that carries its port label


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class CapArray:
    name: str
    w: float
    l: float
    groups: tuple
    kit: str = tech.KIT

    def __post_init__(self):
        tech.check_kit(self.kit)
        mim.check_size(self.w, self.l)
        if isinstance(self.groups, (str, bytes)) or not isinstance(self.groups, (list, tuple)) \
                or not self.groups:
            raise tech.RuleError(f"groups: {self.groups!r} is not a list of unit counts")
        for count in self.groups:
            tech.check_count("groups", count)
            if count < 1:
                raise tech.RuleError(f"groups: {count}; every group needs at least one unit")
        object.__setattr__(self, "groups", tuple(self.groups))
        self.pattern()
        rows, columns = self.shape()
        area = (rows + 2) * (columns + 2) * self.w * self.l
        if area > tech.rule("MIM.gR") + 1e-6:
            raise tech.RuleError(
                f"groups, w, l: {area:.0f} um2 of MIM with the dummies is over the "
                f"{tech.rule('MIM.gR'):.0f} um2 that a chip may hold (MIM.gR)")

    @property
    def model(self):
        return "cap_cmim"

    @property
    def ports(self):
        return [top_net(group) for group in range(len(self.groups))] + [BOTTOM]

    def shape(self):
        """Rows and columns of active units, without the dummy ring."""
        return place.grid_shape(sum(self.groups))

    def pattern(self):
        """Group index of each active unit, rows from the top."""
        return place.centroid_grid(list(self.groups), *self.shape())

    def units(self):
        """Net of every unit, rows from the bottom, dummy ring included."""
        rows, columns = self.shape()
        pattern = self.pattern()
        nets = []
        for i in range(rows + 2):
            line = []
            for j in range(columns + 2):
                active = 1 <= i <= rows and 1 <= j <= columns
                line.append(top_net(pattern[rows - i][j - 1]) if active else BOTTOM)
            nets.append(line)
        return nets


def top_net(group):
    return f"TOP{group + 1}"


# ----------------------------------------------------------------------------
# Unit geometry, with the unit's MIM box at the origin
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Unit:
    top: tuple              # TopMetal1 of plate and feed
    offsets: tuple          # track height of each group above the unit's middle
    shields: tuple          # height of each shield beside a track
    middle: float           # unit's middle height
    island_x: tuple         # x range of the Metal5 island
    cut_x: float            # centre of the island's TopVia1 and Via4
    gap: float              # island to the sheet around it
    pitch_x: float
    pitch_y: float

    def island(self, offset):
        half = (self.island_x[1] - self.island_x[0]) / 2
        y = self.middle + offset
        return (self.island_x[0], tech.snap(y - half), self.island_x[1], tech.snap(y + half))

    def hole(self, offset):
        return via.grow(self.island(offset), self.gap)


def track_pitch():
    """Pitch of the Metal4 tracks and Metal3 spines."""
    return tech.snap(tech.rule("Mn.a") + tech.rule("Mn.b"))


def unit_geometry(record):
    w, l = record.w, record.l
    count = len(record.groups)
    pitch = track_pitch()
    slots = [tech.snap((slot - count) * pitch) for slot in range(2 * count + 1)]
    offsets, shields = tuple(slots[1::2]), tuple(slots[0::2])
    middle = tech.snap(l / 2)

    # island in the gap right of the MIM, inside a hole of the sheet
    gap = tech.rule("Mn.e")
    side = tech.rule("TV1.a") + 2 * tech.rule("TV1.c")
    island_x1 = tech.snap(w + tech.rule("MIM.c") + gap)
    island_x = (island_x1, tech.snap(island_x1 + side))
    cut_x = tech.snap(island_x1 + side / 2)

    # TopMetal1 encloses the MIM by TV1.d - MIM.d, as it does over a cut at
    # the MIM.d inset, so that no TopMetal1 edge crosses a MIM edge
    margin = tech.rule("TV1.d") - tech.rule("MIM.d")
    plate = mim.plate_box(w, l)
    feed = max(tech.rule("TM1.a") / 2, tech.rule("TV1.a") / 2 + tech.rule("TV1.d"))
    top = (tech.snap(min(plate[0], -margin)),
           tech.snap(min(plate[1], -margin, middle + offsets[0] - feed)),
           tech.snap(cut_x + tech.rule("TV1.a") / 2 + tech.rule("TV1.d")),
           tech.snap(max(plate[3], l + margin, middle + offsets[-1] + feed)))
    hole_x2 = island_x[1] + gap

    # next unit: TopMetal1 apart by TM1.b, MIM clear of TopMetal1 by MIM.e
    # and of the hole by MIM.c, MIMs apart by MIM.b
    pitch_x = max(top[2] - top[0] + tech.rule("TM1.b"), top[2] + tech.rule("MIM.e"),
                  w - top[0] + tech.rule("MIM.e"), hole_x2 + tech.rule("MIM.c"),
                  w + tech.rule("MIM.b"))
    pitch_y = max(top[3] - top[1] + tech.rule("TM1.b"), top[3] + tech.rule("MIM.e"),
                  l - top[1] + tech.rule("MIM.e"), l + tech.rule("MIM.b"))
    return Unit(top, offsets, shields, middle, island_x, cut_x, gap,
                tech.snap_up(pitch_x), tech.snap_up(pitch_y))


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------


def generate(record):
    """Draw the array and return its canvas."""
    canvas = Canvas(record.name)
    unit = unit_geometry(record)
    nets = record.units()
    rows, columns = record.shape()
    groups = record.ports[:-1]
    offset_of = {net: unit.offsets[index] for index, net in enumerate(groups)}
    offset_of[BOTTOM] = 0.0

    # units, plates and islands
    holes = []
    for i, line in enumerate(nets):
        for j, net in enumerate(line):
            x, y = j * unit.pitch_x, i * unit.pitch_y
            mim.draw_unit(canvas, x, y, record.w, record.l)
            x1, y1, x2, y2 = unit.top
            canvas.box("TopMetal1", x + x1, y + y1, x + x2, y + y2, net=net, check=True)
            island = shift(unit.island(offset_of[net]), x, y)
            cut = tech.rule("TV1.a") / 2
            yc = (island[1] + island[3]) / 2
            canvas.box("TopVia1", x + unit.cut_x - cut, yc - cut, x + unit.cut_x + cut, yc + cut)
            if net != BOTTOM:
                holes.append(shift(unit.hole(offset_of[net]), x, y))
                canvas.box("Metal5", *island, net=net)
                half = tech.rule("Vn.a") / 2
                canvas.box("Via4", x + unit.cut_x - half, yc - half, x + unit.cut_x + half,
                           yc + half)

    # the sheet of bottom plates, around the islands' holes
    cut_edge = unit.cut_x + tech.rule("TV1.a") / 2 + tech.rule("TV1.c")
    sheet = (-tech.rule("MIM.c"), -tech.rule("MIM.c"),
             (columns + 1) * unit.pitch_x + max(record.w + tech.rule("MIM.c"), cut_edge),
             (rows + 1) * unit.pitch_y + record.l + tech.rule("MIM.c"))
    draw_sheet(canvas, sheet, holes)
    for box, net in canvas.conductors["Metal5"]:
        if net != BOTTOM:
            canvas.check_clear("Metal5", box, net)

    route(canvas, record, unit, sheet)
    return canvas


def shift(box, x, y):
    return (tech.snap(box[0] + x), tech.snap(box[1] + y), tech.snap(box[2] + x),
            tech.snap(box[3] + y))


def draw_sheet(canvas, sheet, holes):
    """Metal5 of BOT over the whole array, as boxes that leave the holes open."""
    scale = 1 / tech.DBU
    region = db.Region(db.Box(*[round(value * scale) for value in sheet]))
    for hole in holes:
        region -= db.Region(db.Box(*[round(value * scale) for value in hole]))
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            canvas.box("Metal5", box.left * tech.DBU, box.bottom * tech.DBU,
                       box.right * tech.DBU, box.top * tech.DBU, net=BOTTOM)


def route(canvas, record, unit, sheet):
    """Metal4 tracks and shields under the active rows, Metal3 spines, and the ports."""
    rows, columns = record.shape()
    groups = record.ports[:-1]
    width = tech.rule("Mn.a")
    cut = tech.rule("Vn.a") / 2
    end = cut + tech.rule("Mn.c1")
    centre = tech.snap(record.w / 2)
    left = tech.snap(centre + unit.offsets[0] - end)
    right = tech.snap(columns * unit.pitch_x + unit.cut_x + end)
    for index, net in enumerate(groups):
        offset = unit.offsets[index]
        x = tech.snap(centre + offset)
        heights = [tech.snap(i * unit.pitch_y + unit.middle + offset) for i in range(1, rows + 1)]
        for y in heights:
            canvas.box("Metal4", left, y - width / 2, right, y + width / 2, net=net, check=True)
            canvas.box("Via3", x - cut, y - cut, x + cut, y + cut)
        top = max(heights) + cut + tech.rule("Vn.c1")
        spine = canvas.box("Metal3", x - width / 2, sheet[1], x + width / 2, top, net=net,
                           check=True)
        canvas.label(net, "Metal3", (spine[0], spine[1], spine[2], spine[1] + PIN_LENGTH))

    # shields, tied up to the sheet beside the right dummy column
    tie = tech.snap((columns + 1) * unit.pitch_x + unit.cut_x)
    for offset in unit.shields:
        for i in range(1, rows + 1):
            y = tech.snap(i * unit.pitch_y + unit.middle + offset)
            canvas.box("Metal4", left, y - width / 2, tie + end, y + width / 2, net=BOTTOM,
                       check=True)
            canvas.box("Via4", tie - cut, y - cut, tie + cut, y + cut)

    # BOT drops from the sheet in the bottom dummy row, first active column
    x = tech.snap(unit.pitch_x + centre)
    pad = via.via_stack(canvas, BOTTOM, x, unit.middle, "Metal3", "Metal5")
    canvas.label(BOTTOM, "Metal3", pad)


# ----------------------------------------------------------------------------
# Subcircuit
# ----------------------------------------------------------------------------


def netlist(record):
    nets = record.units()
    active = [net for line in nets for net in line if net != BOTTOM]
    dummies = sum(line.count(BOTTOM) for line in nets)
    counts = [active.count(net) for net in record.ports[:-1]]
    return render("cap_array", record, counts=counts, dummies=dummies,
                  rows=len(nets), columns=len(nets[0]))
