# ============================================================================
# cap_array.py : common-centroid cap_cmim unit array in a ring of dummies
# ============================================================================
# The bottom plates are one Metal5 sheet (BOT). Each unit's top plate runs
# on TopMetal1 into the gap on its right, down a TopVia1 to a Metal5 island
# cut out of the sheet, and a Via4 to its own Metal4 track. Each active row
# carries one track for each column under the sheet, between Metal4 shields
# on BOT, and every track runs the whole row and out past the sheet's left
# edge to its group's Metal3 spine. A TopMetal1 mesh on BOT runs between all
# units. Every unit thus has the same wiring to BOT, so a group's wiring
# grows with its unit count.

import math
from dataclasses import dataclass

import klayout.db as db

from mekal import place, tech
from mekal.canvas import Canvas
from mekal.devices import mim, via
from mekal.netlist import render

BOTTOM          = "BOT"
PIN_LENGTH      = 1.0   # foot of a spine that carries its port label

# Spines stand 8 um beside the sheet, which is as far as Magic looks to the
# side of a shape (sidehalo of the kit's extraction deck). A nearer spine
# picks up wiring to BOT that the group's unit count does not set.
SPINE_CLEARANCE = 8.0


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
        """Rows and columns of active units, without the dummy ring, columns <= rows."""
        # each row carries one track for each column, so the grid stands upright
        columns, rows = place.grid_shape(sum(self.groups))
        return rows, columns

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
    offsets: tuple          # track height of each column above the unit's middle
    shields: tuple          # height of each shield beside a track
    middle: float           # unit's middle height
    island: tuple           # Metal5 island, across every track of the row
    cut_x: float            # centre of the island's TopVia1 and Via4
    gap: float              # island to the sheet around it
    pitch_x: float
    pitch_y: float

    @property
    def hole(self):
        return via.grow(self.island, self.gap)


def track_pitch():
    """Least pitch of the Metal4 tracks and shields, and the pitch of the Metal3 spines."""
    return tech.snap(tech.rule("Mn.a") + tech.rule("Mn.b"))


def unit_geometry(record):
    w, l = record.w, record.l
    columns = record.shape()[1]
    middle = tech.snap(l / 2)
    side = tech.rule("TV1.a") + 2 * tech.rule("TV1.c")

    # TopMetal1 encloses the MIM by TV1.d - MIM.d, as it does over a cut at
    # the MIM.d inset, so that no TopMetal1 edge crosses a MIM edge
    margin = tech.rule("TV1.d") - tech.rule("MIM.d")
    plate = mim.plate_box(w, l)
    feed = max(tech.rule("TM1.a") / 2, tech.rule("TV1.a") / 2 + tech.rule("TV1.d"))
    low = tech.snap(min(plate[1], -margin, middle - feed))
    high = tech.snap(max(plate[3], l + margin, middle + feed))

    # next row: a TopMetal1 mesh line between the two, TM1.b from each, MIM
    # clear of TopMetal1 by MIM.e, MIMs apart by MIM.b
    mesh = 2 * tech.rule("TM1.b") + tech.rule("TM1.a")
    pitch_y = max(high - low + mesh, high + tech.rule("MIM.e"), l - low + tech.rule("MIM.e"),
                  l + tech.rule("MIM.b"))

    # Spread the tracks and shields of a row over the height that the unit
    # leaves, because each track's wiring to BOT falls as its shields move
    # away. The island spans them all, and its hole keeps Mn.f from it where
    # it runs longer than Mn.f.run.
    spread = (pitch_y - tech.rule("Mn.a") - 2 * tech.rule("Mn.e")) / (2 * columns)
    spread = min(spread, tech.rule("Mn.f.run") / (2 * columns))
    step = max(track_pitch(), math.floor(spread / tech.GRID + 1e-6) * tech.GRID)
    slots = [tech.snap((slot - columns) * step) for slot in range(2 * columns + 1)]
    offsets, shields = tuple(slots[1::2]), tuple(slots[0::2])
    run = shields[-1] - shields[0]
    gap = tech.rule("Mn.e") if run <= tech.rule("Mn.f.run") + 1e-6 else tech.rule("Mn.f")

    # island in the gap right of the MIM, inside a hole of the sheet
    island_x1 = tech.snap(w + tech.rule("MIM.c") + gap)
    island = (island_x1, tech.snap(middle + shields[0]), tech.snap(island_x1 + side),
              tech.snap(middle + shields[-1]))
    cut_x = tech.snap(island_x1 + side / 2)
    hole = via.grow(island, gap)
    top = (tech.snap(min(plate[0], -margin)), low,
           tech.snap(cut_x + tech.rule("TV1.a") / 2 + tech.rule("TV1.d")), high)

    # next column: the mesh line, MIM clear of TopMetal1 by MIM.e and of the
    # hole by MIM.c, MIMs apart by MIM.b; next row: its hole and tracks clear
    pitch_x = max(top[2] - top[0] + mesh, top[2] + tech.rule("MIM.e"),
                  w - top[0] + tech.rule("MIM.e"), hole[2] + tech.rule("MIM.c"),
                  w + tech.rule("MIM.b"))
    pitch_y = max(pitch_y, hole[3] - hole[1] + tech.rule("Mn.a"),
                  run + tech.rule("Mn.a") + tech.rule("Mn.b"))
    return Unit(top, offsets, shields, middle, island, cut_x, gap,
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

    # units, plates and islands
    cut = tech.rule("TV1.a") / 2
    half = tech.rule("Vn.a") / 2
    holes = []
    for i, line in enumerate(nets):
        for j, net in enumerate(line):
            x, y = j * unit.pitch_x, i * unit.pitch_y
            mim.draw_unit(canvas, x, y, record.w, record.l)
            x1, y1, x2, y2 = unit.top
            canvas.box("TopMetal1", x + x1, y + y1, x + x2, y + y2, net=net, check=True)
            xc, yc = x + unit.cut_x, y + unit.middle
            canvas.box("TopVia1", xc - cut, yc - cut, xc + cut, yc + cut)
            if net != BOTTOM:
                holes.append(shift(unit.hole, x, y))
                canvas.box("Metal5", *shift(unit.island, x, y), net=net)
                yt = y + unit.middle + unit.offsets[j - 1]
                canvas.box("Via4", xc - half, yt - half, xc + half, yt + half)

    # the sheet of bottom plates, around the islands' holes
    cut_edge = unit.cut_x + tech.rule("TV1.a") / 2 + tech.rule("TV1.c")
    sheet = (-tech.rule("MIM.c"), -tech.rule("MIM.c"),
             (columns + 1) * unit.pitch_x + max(record.w + tech.rule("MIM.c"), cut_edge),
             (rows + 1) * unit.pitch_y + record.l + tech.rule("MIM.c"))
    draw_sheet(canvas, sheet, holes)
    for box, net in canvas.conductors["Metal5"]:
        if net != BOTTOM:
            canvas.check_clear("Metal5", box, net)

    draw_mesh(canvas, record, unit)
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


def draw_mesh(canvas, record, unit):
    """TopMetal1 lines of BOT between every two units, cut down to the sheet where they cross."""
    rows, columns = record.shape()
    space = tech.rule("TM1.b")
    x1, y1, x2, y2 = unit.top
    across = [(tech.snap(j * unit.pitch_x + x2 + space),
               tech.snap((j + 1) * unit.pitch_x + x1 - space)) for j in range(columns + 1)]
    along = [(tech.snap(i * unit.pitch_y + y2 + space),
              tech.snap((i + 1) * unit.pitch_y + y1 - space)) for i in range(rows + 1)]
    bottom, top = y1, tech.snap((rows + 1) * unit.pitch_y + y2)
    left, right = x1, tech.snap((columns + 1) * unit.pitch_x + x2)
    for low, high in across:
        canvas.box("TopMetal1", low, bottom, high, top, net=BOTTOM, check=True)
    for low, high in along:
        canvas.box("TopMetal1", left, low, right, high, net=BOTTOM, check=True)

    half = tech.rule("TV1.a") / 2
    for low_x, high_x in across:
        for low_y, high_y in along:
            x, y = tech.snap((low_x + high_x) / 2), tech.snap((low_y + high_y) / 2)
            canvas.box("TopVia1", x - half, y - half, x + half, y + half)


def route(canvas, record, unit, sheet):
    """Metal4 tracks and shields under the active rows, Metal3 spines, and the ports."""
    rows, columns = record.shape()
    nets = record.units()
    groups = record.ports[:-1]
    width = tech.rule("Mn.a")
    cut = tech.rule("Vn.a") / 2
    end = cut + tech.rule("Mn.c1")
    pitch = track_pitch()
    spine_x = {net: tech.snap(sheet[0] - SPINE_CLEARANCE - width / 2 - index * pitch)
               for index, net in enumerate(groups)}
    tie = tech.snap((columns + 1) * unit.pitch_x + unit.cut_x)
    left, right = tech.snap(sheet[0]), tie + end
    track_end = tech.snap(columns * unit.pitch_x + unit.hole[2])

    # one track for each unit, from its group's spine to the far side of
    # the row's last hole, so that every track passes every island
    heights = {net: [] for net in groups}
    for i in range(1, rows + 1):
        for j in range(1, columns + 1):
            net = nets[i][j]
            x = spine_x[net]
            y = tech.snap(i * unit.pitch_y + unit.middle + unit.offsets[j - 1])
            canvas.box("Metal4", x - end, y - width / 2, track_end, y + width / 2, net=net,
                       check=True)
            canvas.box("Via3", x - cut, y - cut, x + cut, y + cut)
            heights[net].append(y)

    # spines, out beside the sheet
    for net in groups:
        x = spine_x[net]
        top = max(heights[net]) + cut + tech.rule("Vn.c1")
        spine = canvas.box("Metal3", x - width / 2, sheet[1], x + width / 2, top, net=net,
                           check=True)
        canvas.label(net, "Metal3", (spine[0], spine[1], spine[2], spine[1] + PIN_LENGTH))

    # shields, from the sheet's edge, tied up to it in the right dummy column
    for offset in unit.shields:
        for i in range(1, rows + 1):
            y = tech.snap(i * unit.pitch_y + unit.middle + offset)
            canvas.box("Metal4", left, y - width / 2, right, y + width / 2, net=BOTTOM,
                       check=True)
            canvas.box("Via4", tie - cut, y - cut, tie + cut, y + cut)

    # BOT drops from the sheet in the bottom dummy row, first active column
    x = tech.snap(unit.pitch_x + record.w / 2)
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
