# ============================================================================
# current_mirror.py : cascoded 1:N current mirror with stacked cascodes
# ============================================================================

from dataclasses import dataclass

from mekal import place, tech
from mekal.canvas import Canvas
from mekal.devices import mos
from mekal.netlist import render
from mekal.primitives import guard_ring
from mekal.route import Pin, Router

PORTS    = ["IN", "OUT", "VCAS", "VS", "B"]
PATTERNS = ("centroid", "interdigitated")
DRAINS   = {"A": "X1", "B": "X2"}       # mirror drains, the cascodes' sources
CASCODE  = {"A": ("X1", "IN"), "B": ("X2", "OUT")}

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class CurrentMirror:
    name: str
    type: str
    w: float
    l: float
    fingers: int
    ratio: int
    cas_w: float
    cas_l: float
    cas_fingers: int = 0
    pattern: str = "centroid"
    ring: bool = True
    ring_width: float = 0.30
    kit: str = tech.KIT

    def __post_init__(self):
        tech.check_kit(self.kit)
        tech.check_type(self.type)
        for name in ("w", "l", "cas_w", "cas_l", "ring_width"):
            tech.check_length(name, getattr(self, name))
        for name in ("fingers", "ratio", "cas_fingers"):
            tech.check_count(name, getattr(self, name))
        if self.pattern not in PATTERNS:
            raise tech.RuleError(f"pattern: '{self.pattern}' is not one of {', '.join(PATTERNS)}")
        if self.fingers < 1 or self.ratio < 1 or self.cas_fingers < 0:
            raise tech.RuleError(
                f"fingers {self.fingers}, ratio {self.ratio}, cas_fingers {self.cas_fingers}: "
                f"the input needs a finger and the ratio is a whole number of 1 or more")
        if self.pattern == "centroid" and self.fingers % 2:
            raise tech.RuleError(
                f"fingers: {self.fingers} input fingers can't be placed on a common centroid, "
                f"which needs an even count; use pattern = \"interdigitated\"")
        mos.check_size(self.model, self.w, self.l, tracks=3)
        try:
            mos.check_size(self.model, self.cas_w, self.cas_l, tracks=2)
        except tech.RuleError as error:
            raise tech.RuleError(f"cas_{error}") from None
        guard_ring.check_ring(self.ring, self.ring_width)

    @property
    def model(self):
        return tech.MOS_MODELS[self.type]

    @property
    def ports(self):
        return list(PORTS)

    @property
    def cascode_fingers(self):
        return self.cas_fingers or self.fingers

    def mirror_pattern(self):
        """Side of each mirror finger, A the input and B the output."""
        chosen = place.centroid if self.pattern == "centroid" else place.interdigitated
        return chosen(self.fingers, self.fingers * self.ratio)

    def rows(self):
        """(w, l, gates, strips, top gate net, Metal2 tracks) of each row, bottom up."""
        pattern = self.mirror_pattern()
        strips = place.strip_nets(pattern, DRAINS, "VS")
        mirror = (self.w, self.l, ["IN"] * len(pattern), strips, "IN", ["X1", "VS", "X2"])
        rows = [mirror]
        for side, count in (("A", self.cascode_fingers),
                            ("B", self.cascode_fingers * self.ratio)):
            source, drain = CASCODE[side]
            strips = [source if index % 2 == 0 else drain for index in range(count + 1)]
            rows.append((self.cas_w, self.cas_l, ["VCAS"] * count, strips, "VCAS",
                         [source, drain]))
        return rows

    def dummies(self):
        """(net, w, l) of each end dummy, in the template's order."""
        found = []
        for w, l, _, strips, _, _ in self.rows():
            found += [(strips[0], w, l), (strips[-1], w, l)]
        return found


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------


def generate(record):
    """Draw the mirror row with the two cascode rows above it."""
    canvas = Canvas(record.name)
    gap = mos.bar_gap()
    height = mos.bar_height()

    # rows from the bottom, centred on x = 0, each with one end dummy a side
    rows = []
    y = 0.0
    for w, l, gates, strips, top, tracks in record.rows():
        spec = mos.RowSpec(record.model, w, l, [mos.DUMMY] + gates + [mos.DUMMY],
                           [strips[0]] + strips + [strips[-1]], top=top, off="B",
                           implants=False, tracks=tracks)
        x0 = tech.snap(-mos.row_length(spec) / 2)
        rows.append(mos.draw_row(canvas, spec, x0, y))
        y = tech.snap(y + w + 2 * gap + height)
    mos.implants_over(canvas, record.model, rows)

    # ring or three-sided tie, with the dummy gates out to its sides
    inner, outer = guard_ring.enclose_rows(canvas, record.type, rows, record.ring_width,
                                           "B", record.ring)

    route(canvas, rows)
    canvas.label("B", "Metal1", (outer[0], outer[1], outer[2], inner[1]))
    return canvas


def track_pin(row, net):
    half = mos.track_width() / 2
    x1, x2 = row.track_span[net]
    y = row.track_y[net]
    return Pin("Metal2", (x1, tech.snap(y - half), x2, tech.snap(y + half)))


def route(canvas, rows):
    """Join the rows through Metal3 trunks and label the ports."""
    mirror, input_cascode, output_cascode = rows
    router = Router(canvas)
    router.route("X2", [track_pin(mirror, "X2"), track_pin(output_cascode, "X2")])
    router.route("X1", [track_pin(mirror, "X1"), track_pin(input_cascode, "X1")])
    trunk_in = router.route("IN", [Pin("Metal2", mirror.bar_track["IN"]),
                                   track_pin(input_cascode, "IN")])
    trunk_vcas = router.route("VCAS", [Pin("Metal2", input_cascode.bar_track["VCAS"]),
                                       Pin("Metal2", output_cascode.bar_track["VCAS"])])
    canvas.label("IN", "Metal3", trunk_in)
    canvas.label("VCAS", "Metal3", trunk_vcas)
    canvas.label("OUT", "Metal2", track_pin(output_cascode, "OUT").box)
    canvas.label("VS", "Metal2", track_pin(mirror, "VS").box)


# ----------------------------------------------------------------------------
# Subcircuit
# ----------------------------------------------------------------------------


def netlist(record):
    pattern = "common centroid" if record.pattern == "centroid" else "interdigitated"
    order = "".join(record.mirror_pattern())
    return render("current_mirror", record, pattern=pattern, order=order)
