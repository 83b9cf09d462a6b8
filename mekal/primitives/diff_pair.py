# ============================================================================
# diff_pair.py : common-centroid differential pair, ABBA row or quad
# ============================================================================

from dataclasses import dataclass

from mekal import place, tech
from mekal.canvas import Canvas
from mekal.devices import mos, via
from mekal.netlist import render
from mekal.primitives import guard_ring

PORTS = ["INP", "INN", "OUTP", "OUTN", "TAIL", "B"]
SIDES = {"A": ("INP", "OUTP"), "B": ("INN", "OUTN")}
SWAP  = {"A": "B", "B": "A"}
# routing choices, in um
TRUNK_GAP  = 0.6        # ring edge to the first Metal3 trunk
PIN_LENGTH = 0.5        # Metal2 stub that carries a port label

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class DiffPair:
    name: str
    type: str
    w: float
    l: float
    fingers: int
    rows: int = 1
    dummies: int = 1
    ring: bool = True
    ring_width: float = 0.30
    kit: str = tech.KIT

    def __post_init__(self):
        tech.check_kit(self.kit)
        tech.check_type(self.type)
        model = self.model
        for name in ("w", "l", "ring_width"):
            tech.check_length(name, getattr(self, name))
        for name in ("fingers", "rows", "dummies"):
            tech.check_count(name, getattr(self, name))
        mos.check_size(model, self.w, self.l, tracks=3)
        if self.rows not in (1, 2):
            raise tech.RuleError(f"rows: {self.rows}; the pair is one ABBA row or a two-row quad")
        if self.fingers < 2 or self.fingers % 2:
            pattern = "ABBA" if self.rows == 1 else "the cross-coupled quad"
            raise tech.RuleError(
                f"fingers: {self.fingers} per side can't be placed on a common "
                f"centroid in {pattern}; it needs an even count of at least 2")
        if self.dummies < 1:
            raise tech.RuleError(f"dummies: {self.dummies}; every row ends in at least one dummy")
        guard_ring.check_ring(self.ring, self.ring_width)

    @property
    def model(self):
        return tech.MOS_MODELS[self.type]

    @property
    def ports(self):
        return list(PORTS)

    def islands(self):
        """Row and side of each gate of every Activ island, from the top row.

        One row is two islands, the second the first with its sides swapped,
        so each drain owns one island's end strips and their dummies.
        """
        if self.rows == 1:
            first = list(("ABBA" * self.fingers)[:self.fingers])
            return [(0, first), (0, [SWAP[side] for side in first])]
        half = self.fingers // 2
        return [(0, list("A" * half + "B" * half)), (1, list("B" * half + "A" * half))]

    def dummy_nets(self):
        """Drain and source net of each dummy, in the template's order."""
        nets = []
        for _, pattern in self.islands():
            strips = strip_nets(pattern)
            nets += [strips[0]] * self.dummies + [strips[-1]] * self.dummies
        return nets


# ----------------------------------------------------------------------------
# Strip nets
# ----------------------------------------------------------------------------


def strip_nets(pattern):
    """Nets of the diffusion strips under a sequence of sides."""
    return place.strip_nets(pattern, {side: nets[1] for side, nets in SIDES.items()}, "TAIL")


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------


def island_gap():
    """Activ space between the two islands of a one-row pair."""
    overhang = max(0.0, mos.strip_metal() - mos.strip_width())
    return tech.snap_up(max(tech.rule("Act.b"), tech.rule("M1.b") + overhang))


def generate(record):
    """Draw the pair and return its canvas."""
    canvas = Canvas(record.name)
    gap = mos.bar_gap()
    height = mos.bar_height()
    pitch = tech.snap(record.w + 2 * gap + height)
    rows = []

    # islands from the top; the second row's upper bar is the first row's lower bar
    x = 0.0
    for index, (row, pattern) in enumerate(record.islands()):
        count = record.dummies
        gates = [mos.DUMMY] * count + [SIDES[side][0] for side in pattern] + \
                [mos.DUMMY] * count
        strips = strip_nets(pattern)
        strips = [strips[0]] * count + strips + [strips[-1]] * count
        top, bottom = ("INP", "INN") if row == 0 else ("INN", "INP")

        # the dummies between two islands tie down, past no gate bar
        low = ()
        if record.rows == 1:
            low = range(len(gates) - count, len(gates)) if index == 0 else range(count)
        spec = mos.RowSpec(record.model, record.w, record.l, gates, strips, top=top,
                           bottom=bottom, tracks=["OUTN", "TAIL", "OUTP"], off="B",
                           implants=False, low_pads=tuple(low))
        rows.append(mos.draw_row(canvas, spec, x, tech.snap(-row * pitch)))
        if record.rows == 1:
            x = tech.snap(rows[-1].activ[2] + island_gap())
    mos.implants_over(canvas, record.model, rows)

    # ring or tie around the rows, with the dummy gates out to its sides
    inner, outer = guard_ring.enclose_rows(canvas, record.type, rows, record.ring_width,
                                           "B", record.ring)
    route(canvas, record, rows, outer)
    canvas.label("B", "Metal1", (outer[0], outer[1], outer[2], inner[1]))
    return canvas


def route(canvas, record, rows, outer):
    """Join the rows' Metal2 tracks and bring every port out."""
    half = mos.track_width() / 2
    reach = tech.snap(TRUNK_GAP + PIN_LENGTH)
    west = tech.snap(outer[0] - reach)
    east = tech.snap(outer[2] + reach)

    if record.rows == 1:
        # the islands' tracks and bars lie at the same heights and are joined
        ends = {"INP": west, "OUTP": west, "TAIL": west, "INN": east, "OUTN": east}
        for net, end in ends.items():
            row = rows[0]
            if net in row.bar_track:
                yc = (row.bar_track[net][1] + row.bar_track[net][3]) / 2
            else:
                yc = row.track_y[net]
            # Every track runs from end to end, so each net's wiring mirrors
            # itself where the sides' patterns are palindromes and matches the
            # other side's where they are swapped.
            canvas.box("Metal2", west, yc - half, east, yc + half, net=net, check=True)
            tip = (end, yc - half, end + PIN_LENGTH, yc + half) if end == west else \
                  (end - PIN_LENGTH, yc - half, end, yc + half)
            canvas.label(net, "Metal2", tip)
        return

    # quad: Metal3 trunks join the two rows
    axis = tech.snap((rows[0].activ[0] + rows[0].activ[2]) / 2)
    trunk_pitch = tech.snap(2 * mos.track_pitch())
    trunks = {
        "INP":  tech.snap(outer[0] - TRUNK_GAP - trunk_pitch),
        "OUTP": tech.snap(outer[0] - TRUNK_GAP),
        "TAIL": axis,
        "OUTN": tech.snap(outer[2] + TRUNK_GAP),
    }
    end = tech.snap(tech.rule("Vn.a") / 2 + tech.rule("Vn.c1"))
    ys = {}
    for row in rows:
        for net in ("OUTP", "OUTN", "TAIL"):
            yc = row.track_y[net]
            span = row.track_span[net]
            x = trunks[net]
            canvas.box("Metal2", min(x - end, span[0]), yc - half, max(x + end, span[1]),
                       yc + half, net=net, check=True)
            ys.setdefault(net, []).append(yc)
        box = row.bar_track["INP"]
        yc = (box[1] + box[3]) / 2
        canvas.box("Metal2", trunks["INP"] - end, yc - half, box[2], yc + half,
                   net="INP", check=True)
        ys.setdefault("INP", []).append(yc)
    width = mos.track_width()
    for net, x in trunks.items():
        for yc in ys[net]:
            via.draw_cuts(canvas, "Metal2", x, yc, 1, 1)
        low, high = min(ys[net]), max(ys[net])
        box = canvas.box("Metal3", x - width / 2, low - end, x + width / 2, high + end,
                         net=net, check=True)
        canvas.label(net, "Metal3", box)

    # INN: the shared bar between the rows, out to the east
    box = rows[0].bar_track["INN"]
    yc = (box[1] + box[3]) / 2
    x1 = min(box[0], rows[1].bar_track["INN"][0])
    canvas.box("Metal2", x1, yc - half, east, yc + half, net="INN", check=True)
    canvas.label("INN", "Metal2", (east - PIN_LENGTH, yc - half, east, yc + half))


# ----------------------------------------------------------------------------
# Subcircuit
# ----------------------------------------------------------------------------


def netlist(record):
    pattern = "one row of two islands, sides swapped in the second" if record.rows == 1 \
        else "cross-coupled quad in two rows"
    return render("diff_pair", record, side_w=record.w * record.fingers, pattern=pattern)
