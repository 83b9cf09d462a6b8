# ============================================================================
# guard_ring.py : closed substrate and N-well rings of contacted Activ
# ============================================================================

from dataclasses import dataclass

from mekal import tech
from mekal.canvas import Canvas
from mekal.devices import mos, via
from mekal.netlist import render

KINDS        = {"substrate": "VSS", "nwell": "VDD"}
BULK_KIND    = {"n": "substrate", "p": "nwell"}
DEVICE_PORTS = ["D", "G", "S"]
OWN_TIE      = "B"          # the device's own tie where the ring is not its bulk
TRACKS       = ["S", "D"]   # Metal2 tracks over the row, bottom to top

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------


def least_width():
    return tech.snap(tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c"))


def check_ring(ring, ring_width):
    """The ring switch and width of a record that draws a ring around its rows."""
    if not isinstance(ring, bool):
        raise tech.RuleError(f"ring: {ring!r} is neither true nor false")
    if ring_width < least_width() - 1e-9:
        raise tech.RuleError(
            f"ring_width: {ring_width} um is under {least_width()} um (Cnt.a, Cnt.c)")


@dataclass(frozen=True)
class GuardRing:
    name: str
    kind: str
    inner_w: float
    inner_h: float
    width: float = 0.30
    device: str = ""
    w: float = 0.0
    l: float = 0.0
    fingers: int = 0
    kit: str = tech.KIT

    def __post_init__(self):
        tech.check_kit(self.kit)
        for name in ("inner_w", "inner_h", "width"):
            tech.check_length(name, getattr(self, name))
        if self.kind not in KINDS:
            raise tech.RuleError(
                f"kind: '{self.kind}' is not a ring kind ({', '.join(KINDS)})")
        if self.width < least_width() - 1e-9:
            raise tech.RuleError(
                f"width: {self.width} um is under {least_width()} um, one contact "
                f"with its Activ enclosure (Cnt.a, Cnt.c)")
        check_inner(self.kind, self.inner_w, self.inner_h)
        if self.device == "":
            for name in ("w", "l", "fingers"):
                if getattr(self, name) != 0:
                    raise tech.RuleError(f"{name}: given for a ring without a device")
            return
        check_device(self)
        need_w, need_h = guarded_size(self)
        if self.inner_w < need_w - 1e-9 or self.inner_h < need_h - 1e-9:
            raise tech.RuleError(
                f"inner_w, inner_h: the opening of {self.inner_w} x {self.inner_h} um "
                f"can't hold the {self.model} row, which needs {need_w} x {need_h} um "
                f"with its clearance (TGO.b{', NW.e, NW.f' if self.own_tie else ''})")

    @property
    def net(self):
        return KINDS[self.kind]

    @property
    def model(self):
        return tech.MOS_MODELS[self.device] if self.device else None

    @property
    def own_tie(self):
        """The device sits in a tie ring of its own inside this one."""
        return bool(self.device) and BULK_KIND[self.device] != self.kind

    @property
    def bulk(self):
        return OWN_TIE if self.own_tie else self.net

    @property
    def ports(self):
        if not self.device:
            return [self.net]
        return DEVICE_PORTS + ([OWN_TIE] if self.own_tie else []) + [self.net]

    def strips(self):
        """Net of each diffusion strip, end dummies included."""
        core = ["S" if index % 2 == 0 else "D" for index in range(self.fingers + 1)]
        return [core[0]] + core + [core[-1]]

    def dummy_nets(self):
        strips = self.strips()
        return [strips[0], strips[-1]]


def check_inner(kind, inner_w, inner_h):
    """The opening must be a legal notch and enclosed area of Activ and pSD."""
    if kind == "substrate":
        margin = 2 * tech.rule("pSD.c1")
        notch, notch_rule = tech.rule("pSD.b") + margin, "pSD.b, pSD.c1"
        area, area_rule = tech.rule("pSD.l"), "pSD.l"
    else:
        margin = 0.0
        notch, notch_rule = tech.rule("Act.b"), "Act.b"
        area, area_rule = tech.rule("Act.e"), "Act.e"
    for name, value in (("inner_w", inner_w), ("inner_h", inner_h)):
        if value < notch - 1e-9:
            raise tech.RuleError(
                f"{name}: {value} um is under the least opening {tech.snap(notch)} um "
                f"({notch_rule}), so the ring can't enclose its box")
    opening = (inner_w - margin) * (inner_h - margin)
    if opening < area - 1e-9:
        raise tech.RuleError(
            f"inner_w, inner_h: an opening of {opening:.3f} um2 is under the least "
            f"enclosed area {area} um2 ({area_rule})")


def check_device(record):
    """The guarded row: a known type, a legal L and room for its tracks."""
    if record.device not in tech.MOS_MODELS:
        raise tech.RuleError(
            f"device: '{record.device}' is not a device type (n, p, or \"\" for none)")
    for name in ("w", "l"):
        tech.check_length(name, getattr(record, name))
    tech.check_count("fingers", record.fingers)
    if record.fingers < 1:
        raise tech.RuleError(f"fingers: {record.fingers}; the row needs at least one finger")
    mos.check_size(record.model, record.w, record.l, tracks=len(TRACKS))


def clearance(rows):
    """Box around rows that keeps another tie's Activ out of their thick oxide."""
    over = max(tech.rule("TGO.a"), tech.rule("TGO.c"))
    left = min(row.activ[0] for row in rows) - over
    right = max(row.activ[2] for row in rows) + over
    low = min(min(row.activ[1] - over, min(b[1] for b in row.bars.values())) for row in rows)
    high = max(max(row.activ[3] + over, max(b[3] for b in row.bars.values())) for row in rows)
    return via.grow((left, low, right, high), tech.rule("TGO.b"))


def tie_gap():
    """Outer ring's opening beyond an own tie ring of the other kind."""
    return tech.snap(tech.rule("NW.e") + tech.rule("NW.f"))


def draw_device(canvas, record, x0, y0):
    """The guarded row with its Activ at (x0, y0); returns the row."""
    gates = [mos.DUMMY] + ["G"] * record.fingers + [mos.DUMMY]
    spec = mos.RowSpec(record.model, record.w, record.l, gates, record.strips(), top="G",
                       off=record.bulk, tracks=TRACKS)
    return mos.draw_row(canvas, spec, x0, y0)


def row_clearance(record):
    """Clearance box of the row drawn with its Activ at the origin."""
    return clearance([draw_device(Canvas("scratch"), record, 0.0, 0.0)])


def guarded_size(record):
    """Width and height of the opening that the device and its own tie need."""
    box = row_clearance(record)
    if record.own_tie:
        box = via.grow(box, record.width + tie_gap())
    return tech.snap(box[2] - box[0]), tech.snap(box[3] - box[1])


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------


def contact_row(canvas, x1, y1, x2, y2):
    """Contacts along the long axis of a ring side."""
    contact = tech.rule("Cnt.a")
    pitch = contact + tech.rule("Cnt.b")
    horizontal = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1) if horizontal else (y2 - y1)
    usable = length - 2 * tech.rule("Cnt.c")
    count = max(1, int((usable + tech.rule("Cnt.b")) // pitch + 1e-9))
    if horizontal:
        via.draw_cuts(canvas, "Activ", (x1 + x2) / 2, (y1 + y2) / 2, count, 1)
    else:
        via.draw_cuts(canvas, "Activ", (x1 + x2) / 2, (y1 + y2) / 2, 1, count)


def draw_ring(canvas, kind, inner, width, net, closed=True, filled=True):
    """A ring of contacted Activ around inner; returns its outer box.

    closed=False leaves the top side out, which gives a tie on three sides.
    filled=False keeps an N-well ring's well off the opening, so that it
    can guard NMOS devices.
    """
    x1, y1, x2, y2 = inner
    outer = via.grow(inner, width)
    ox1, oy1, ox2, oy2 = outer
    sides = [
        (ox1, oy1, ox2, y1),        # bottom
        (ox1, y1, x1, y2),          # left
        (x2, y1, ox2, y2),          # right
    ]
    if closed:
        sides.append((ox1, y2, ox2, oy2))
    else:
        sides[1] = (ox1, y1, x1, oy2)
        sides[2] = (x2, y1, ox2, oy2)
    canvas.ties += sides
    for box in sides:
        canvas.box("Activ", *box, net=net)
        canvas.box("Metal1", *box, net=net)
    # contacts: the full bottom and top, the sides between them
    space = tech.rule("Cnt.b")
    contact_row(canvas, ox1, oy1, ox2, y1)
    if closed:
        contact_row(canvas, ox1, y2, ox2, oy2)
        contact_row(canvas, ox1, y1 + space, x1, y2 - space)
        contact_row(canvas, x2, y1 + space, ox2, y2 - space)
    else:
        contact_row(canvas, ox1, y1 + space, x1, oy2)
        contact_row(canvas, x2, y1 + space, ox2, oy2)
    if kind == "substrate":
        margin = tech.rule("pSD.c1")
        for box in sides:
            canvas.box("pSD", *via.grow(box, margin))
    elif filled:
        canvas.box("NWell", *via.grow(outer, tech.rule("NW.e")))
    else:
        canvas.frame("NWell", via.grow(outer, tech.rule("NW.e")),
                     via.grow(inner, -tech.rule("NW.e")))
    return outer


def farthest_from_tie(boxes, ties, step=0.25):
    """Upper bound on the distance from a point of the boxes to the nearest tie.

    The distance is sampled on a grid of step; since it changes by at most
    the distance moved, half the sample diagonal is added to bound it.
    """
    worst = 0.0
    for x1, y1, x2, y2 in boxes:
        columns = max(1, int((x2 - x1) / step))
        rows = max(1, int((y2 - y1) / step))
        for i in range(columns + 1):
            for j in range(rows + 1):
                x = x1 + (x2 - x1) * i / columns
                y = y1 + (y2 - y1) * j / rows
                nearest = min(_distance(x, y, tie) for tie in ties)
                worst = max(worst, nearest)
    return worst + step * 0.5 * 2 ** 0.5


def _distance(x, y, box):
    dx = max(box[0] - x, x - box[2], 0.0)
    dy = max(box[1] - y, y - box[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def check_latchup(device_type, activs, ties):
    """Every point of the devices' Activ lies within LU.a or LU.b of a tie."""
    reach = farthest_from_tie(activs, ties)
    latch_rule = "LU.b" if device_type == "n" else "LU.a"
    if reach > tech.rule(latch_rule):
        raise tech.RuleError(
            f"fingers, w: a device lies up to {reach:.2f} um from its tie, over "
            f"{tech.rule(latch_rule)} um ({latch_rule}); draw fewer or narrower fingers")


def tie_dummies(canvas, row, inner, net):
    """Metal1 from each dummy gate pad out to the tie ring's nearer side.

    A pad under the row goes straight down to the bottom side, which every
    ring and three-sided tie has.
    """
    middle = (row.activ[0] + row.activ[2]) / 2
    for pad in row.dummy_pads:
        if pad[3] <= row.activ[1]:
            canvas.box("Metal1", pad[0], inner[1], pad[2], pad[3], net=net, check=True)
        elif pad[2] < middle:
            canvas.box("Metal1", inner[0], pad[1], pad[2], pad[3], net=net, check=True)
        else:
            canvas.box("Metal1", pad[0], pad[1], inner[2], pad[3], net=net, check=True)


def enclose_rows(canvas, device_type, rows, width, net, closed):
    """Ring or three-sided tie around rows of one device type, with their dummies tied.

    Returns the ring's inner and outer boxes.
    """
    inner = clearance(rows)
    outer = draw_ring(canvas, BULK_KIND[device_type], inner, width, net, closed=closed)
    check_latchup(device_type, [row.activ for row in rows], canvas.ties)
    for row in rows:
        tie_dummies(canvas, row, inner, net)
    return inner, outer


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------


def generate(record):
    """Draw the ring cell, with its device centred in the opening."""
    canvas = Canvas(record.name)
    inner = (0.0, 0.0, record.inner_w, record.inner_h)
    row = place_device(canvas, record, inner) if record.device else None
    draw_ring(canvas, record.kind, inner, record.width, record.net,
              filled=not (record.kind == "nwell" and record.device == "n"))
    if row is not None and not record.own_tie:
        check_latchup(record.device, [row.activ], canvas.ties)
    canvas.label(record.net, "Metal1", (0.0, -record.width, record.inner_w, 0.0))
    return canvas


def place_device(canvas, record, inner):
    """The row, its own tie where the ring is not its bulk, and its port labels."""
    measured = row_clearance(record)
    x0 = tech.snap((inner[0] + inner[2]) / 2 - (measured[0] + measured[2]) / 2)
    y0 = tech.snap((inner[1] + inner[3]) / 2 - (measured[1] + measured[3]) / 2)
    row = draw_device(canvas, record, x0, y0)
    tie = clearance([row])
    if record.own_tie:
        draw_ring(canvas, BULK_KIND[record.device], tie, record.width, OWN_TIE)
        check_latchup(record.device, [row.activ], canvas.ties)
        canvas.label(OWN_TIE, "Metal1", (tie[0], tie[1] - record.width, tie[2], tie[1]))
    tie_dummies(canvas, row, tie if record.own_tie else inner, record.bulk)

    # ports on the Metal2 tracks and the gate bar's track
    half = mos.track_width() / 2
    for net in TRACKS:
        x1, x2 = row.track_span[net]
        yc = row.track_y[net]
        canvas.label(net, "Metal2", (x1, yc - half, x2, yc + half))
    canvas.label("G", "Metal2", row.bar_track["G"])
    return row


def netlist(record):
    return render("guard_ring", record)
