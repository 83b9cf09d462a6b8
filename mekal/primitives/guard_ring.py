# ============================================================================
# guard_ring.py : closed substrate and N-well rings of contacted Activ
# ============================================================================

from dataclasses import dataclass

from mekal import tech
from mekal.canvas import Canvas
from mekal.devices import via
from mekal.netlist import render

KINDS = {"substrate": "VSS", "nwell": "VDD"}

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------


def least_width():
    return tech.snap(tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c"))


@dataclass(frozen=True)
class GuardRing:
    name: str
    kind: str
    inner_w: float
    inner_h: float
    width: float = 0.30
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

    @property
    def net(self):
        return KINDS[self.kind]

    @property
    def ports(self):
        return [self.net]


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


def draw_ring(canvas, kind, inner, width, net, closed=True):
    """A ring of contacted Activ around inner; returns its outer box.

    closed=False leaves the top side out, which gives a tie on three sides.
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
    else:
        canvas.box("NWell", *via.grow(outer, tech.rule("NW.e")))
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


def generate(record):
    """Draw the ring cell and return its canvas."""
    canvas = Canvas(record.name)
    inner = (0.0, 0.0, record.inner_w, record.inner_h)
    draw_ring(canvas, record.kind, inner, record.width, record.net)
    canvas.label(record.net, "Metal1", (0.0, -record.width, record.inner_w, 0.0))
    return canvas


def netlist(record):
    return render("guard_ring", record)
