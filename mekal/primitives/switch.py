# ============================================================================
# switch.py : multi-finger hv switch sized for a window of peak drop
# ============================================================================

import math
from dataclasses import dataclass, field

from mekal import tech
from mekal.canvas import Canvas
from mekal.devices import mos, via
from mekal.measure import ron
from mekal.netlist import render
from mekal.primitives import guard_ring

PORTS  = ["A", "B", "G", "BULK"]
TRACKS = ["A", "B"]             # Metal2 tracks over the row, bottom to top

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Sizing:
    width: float                # total drawn width in um
    fingers: int
    finger_w: float
    track_w: float              # Metal2 track width for the path current
    least_um: float             # width that the upper bound of the window needs
    most_um: float              # width that the lower bound allows
    weakest: tuple              # (corner, vdd) that sets least_um
    strongest: tuple            # (corner, vdd) that sets most_um


@dataclass(frozen=True)
class Switch:
    name: str
    type: str
    current_ma: object          # mA at every supply, or a table of supply to mA
    drop_min_mv: float
    drop_max_mv: float
    l: float
    ring: bool = True
    ring_width: float = 0.30
    kit: str = tech.KIT
    sizing: Sizing = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        tech.check_kit(self.kit)
        tech.check_type(self.type)
        for name in ("l", "ring_width"):
            tech.check_length(name, getattr(self, name))
        guard_ring.check_ring(self.ring, self.ring_width)
        object.__setattr__(self, "current_ma", read_currents(self.current_ma))
        for name in ("drop_min_mv", "drop_max_mv"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise tech.RuleError(f"{name}: {value!r} is not a drop in mV")
        object.__setattr__(self, "sizing", size(self))

    @property
    def model(self):
        return tech.MOS_MODELS[self.type]

    @property
    def ports(self):
        return list(PORTS)

    def currents(self):
        """Path current in mA at each supply, or one for every supply."""
        return dict(self.current_ma) if isinstance(self.current_ma, tuple) else self.current_ma

    def peak_ma(self):
        found = self.currents()
        return max(found.values()) if isinstance(found, dict) else found

    def strips(self):
        """Net of each diffusion strip, end dummies included."""
        core = [TRACKS[index % 2] for index in range(self.sizing.fingers + 1)]
        return [core[0]] + core + [core[-1]]

    def dummy_nets(self):
        strips = self.strips()
        return [strips[0], strips[-1]]


def read_currents(value):
    """One current, or a table of supply (as text) to current as sorted pairs."""
    pairs = []
    try:
        if not isinstance(value, dict):
            ron.check_current(value)
            return value
        for supply, current in value.items():
            ron.check_current(current)
            if not isinstance(supply, str) or not supply.replace(".", "", 1).isdigit():
                raise ValueError(f"'{supply}' is not a supply in V")
            pairs.append((float(supply), current))
    except ValueError as error:
        raise tech.RuleError(f"current_ma: {error}") from None
    if not pairs:
        raise tech.RuleError("current_ma: the table of currents is empty")
    return tuple(sorted(pairs))


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------


def size(record, table=None):
    """Total width, fingers and track width for the record's window.

    The width is the geometric mean of the two bounds, so the drop has the
    same ratio of margin to both ends of the window. Fingers stay near the
    width at which the table was measured, and there are enough of them
    that no strip's Metal1 carries more than its line limit.
    """
    try:
        table = table or ron.load()
        bounds = ron.width_bounds(table, record.type, record.l, record.currents(),
                                  record.drop_min_mv, record.drop_max_mv)
    except ValueError as error:
        raise tech.RuleError(f"current_ma, drop_min_mv, drop_max_mv, l: {error}") from None
    if bounds.least_um > bounds.most_um:
        raise tech.RuleError(
            f"drop_min_mv, drop_max_mv: no width meets the window of {record.drop_min_mv:g} "
            f"to {record.drop_max_mv:g} mV; the upper bound needs at least "
            f"{bounds.least_um:.2f} um (at {bounds.weakest[0]}, {bounds.weakest[1]:g} V) and "
            f"the lower bound at most {bounds.most_um:.2f} um (at {bounds.strongest[0]}, "
            f"{bounds.strongest[1]:g} V)")
    width = math.sqrt(bounds.least_um * bounds.most_um)

    # fingers: near the table's finger width, and within the strip's line limit
    peak = record.peak_ma()
    strip_limit = tech.LINE_MAX_MA["Metal1"][0]
    fingers = max(1, round(width / table.finger_w))
    if peak > strip_limit:
        fingers = max(fingers, 2, math.ceil(2 * peak / strip_limit))
    track_w = tech.centred_width(tech.line_width("Metal2", peak))
    least_finger = max(mos.least_w_for_tracks(len(TRACKS), track_w),
                       tech.DEVICE_MIN_W[record.model])
    if width / fingers < least_finger:
        fingers = max(1, math.floor(width / least_finger))
    finger_w = tech.snap(width / fingers)
    if finger_w < least_finger - 1e-9:
        raise tech.RuleError(
            f"current_ma: the window needs {width:.2f} um in all, under the least finger "
            f"of {least_finger} um that holds the two Metal2 tracks of the path current")
    strip_ma = peak if fingers == 1 else 2 * peak / fingers
    if strip_ma > strip_limit + 1e-9:
        raise tech.RuleError(
            f"current_ma: {peak:g} mA puts {strip_ma:.3f} mA on a strip's Metal1, over "
            f"its {strip_limit} mA; the window's {width:.2f} um holds only {fingers} "
            f"finger{'s' if fingers > 1 else ''} of at least {least_finger} um, the least "
            f"that holds the two Metal2 tracks of the path current")
    if contacts(finger_w) < via.cuts_for_current("Cont", strip_ma):
        raise tech.RuleError(
            f"current_ma: a strip of {finger_w} um holds {contacts(finger_w)} contacts, "
            f"too few for {strip_ma:.3f} mA")
    total = tech.snap(finger_w * fingers)
    if not bounds.least_um - 1e-6 <= total <= bounds.most_um + 1e-6:
        raise tech.RuleError(
            f"drop_min_mv, drop_max_mv: the drawn width {total} um lies outside "
            f"{bounds.least_um:.3f} to {bounds.most_um:.3f} um after snapping to the grid")
    return Sizing(total, fingers, finger_w, track_w, bounds.least_um, bounds.most_um,
                  bounds.weakest, bounds.strongest)


def contacts(finger_w):
    """Contacts in one strip of a finger width, as the row draws them."""
    pitch = tech.rule("Cnt.a") + tech.rule("Cnt.b")
    usable = finger_w - 2 * tech.rule("Cnt.c") + tech.rule("Cnt.b")
    return max(1, int(usable // pitch + 1e-9))


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------


def generate(record):
    """Draw the row inside its ring or three-sided tie."""
    canvas = Canvas(record.name)
    sizing = record.sizing
    gates = [mos.DUMMY] + ["G"] * sizing.fingers + [mos.DUMMY]
    spec = mos.RowSpec(record.model, sizing.finger_w, record.l, gates, record.strips(),
                       top="G", off="BULK", tracks=TRACKS, track_w=sizing.track_w)
    row = mos.draw_row(canvas, spec, 0.0, 0.0)

    inner, outer = guard_ring.enclose_rows(canvas, record.type, [row], record.ring_width,
                                           "BULK", record.ring)

    # ports on the path tracks, the gate's track and the ring
    half = sizing.track_w / 2
    for net in TRACKS:
        x1, x2 = row.track_span[net]
        yc = row.track_y[net]
        canvas.label(net, "Metal2", (x1, tech.snap(yc - half), x2, tech.snap(yc + half)))
    canvas.label("G", "Metal2", row.bar_track["G"])
    canvas.label("BULK", "Metal1", (outer[0], outer[1], outer[2], inner[1]))
    return canvas


# ----------------------------------------------------------------------------
# Subcircuit
# ----------------------------------------------------------------------------


def netlist(record):
    return render("switch", record, sizing=record.sizing)
