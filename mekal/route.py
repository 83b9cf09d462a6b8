# ============================================================================
# route.py : Manhattan router, Metal2 across and Metal3 up and down
# ============================================================================

import math
from dataclasses import dataclass

from mekal import tech
from mekal.canvas import ShortError
from mekal.devices import mos, via

HORIZONTAL  = "Metal2"
VERTICAL    = "Metal3"
CROSSING    = "Via2"
TRIES       = 200           # trunk positions tried on each side of the pins
PIN_LAYERS  = ("Metal1",) + (HORIZONTAL, VERTICAL) + ("Metal4", "Metal5", "TopMetal1")


class RouteError(ShortError):
    """A net that the router can't join without coming too near another net."""


@dataclass(frozen=True)
class Pin:
    layer: str
    box: tuple


def pitch():
    """Track pitch that holds a Via2 crossing between two tracks."""
    return mos.track_pitch()


# ----------------------------------------------------------------------------
# Cut arrays and line widths
# ----------------------------------------------------------------------------


def cut_grid(count):
    """Columns and rows of the squarest array of at least count cuts."""
    columns = math.ceil(math.sqrt(count))
    rows = math.ceil(count / columns)
    return columns, rows


def crossing_side(current_ma):
    """Width of a wire whose crossing holds the Via2 cuts of a current."""
    count = via.cuts_for_current(CROSSING, current_ma)
    columns, rows = cut_grid(count)
    width, height, _ = via.cut_array("Metal2", columns, rows)
    return tech.snap_up(max(width, height) + 2 * tech.rule("Vn.c")), (columns, rows)


def crossing_end(grid):
    """Wire past the middle of a cut array: half the array and the endcap.

    Via1 and Via2 arrays of one grid have the same size (V1.a, V1.b and
    Vn.a, Vn.b), so one end serves both.
    """
    width, height, _ = via.cut_array("Metal2", *grid)
    return tech.snap_up(max(width, height) / 2 + tech.rule("Vn.c1"))


def wire_width(layer, current_ma):
    """Width of a Metal2 or Metal3 wire: the density limit and the crossing's cuts."""
    side, _ = crossing_side(current_ma)
    return tech.centred_width(max(tech.line_width(layer, current_ma), side,
                                  mos.track_width()))


def lengthen(low, high, width):
    """Stretch a wire about its middle until it meets the Metal2 and Metal3 area."""
    least = tech.snap_up(tech.rule("Mn.d") / width)
    if high - low < least:
        middle = (low + high) / 2
        low, high = middle - least / 2 - tech.GRID, middle + least / 2 + tech.GRID
    return tech.snap(low), tech.snap(high)


# ----------------------------------------------------------------------------
# Router
# ----------------------------------------------------------------------------


class Router:
    """Joins the pins of each net on one canvas, knowing every shape's net."""

    def __init__(self, canvas):
        self.canvas = canvas

    def route(self, net, pins, current_ma=0.0, x=None):
        """Join the pins of a net; returns the Metal3 trunk box, or the Metal2 bar.

        Each pin is lifted or dropped to Metal2 at a tap. Taps at one height
        are joined by a Metal2 bar; otherwise each tap runs across in Metal2
        to one vertical Metal3 trunk. Without x, trunk positions are tried
        outwards from the pins' middle, one track pitch at a time. Nothing is
        drawn unless every shape of the route clears every other net.
        """
        if len(pins) < 2:
            raise ValueError(f"net {net}: a route needs two pins or more, not {len(pins)}")
        for pin in pins:
            self.check_pin(net, pin)
        width2 = wire_width(HORIZONTAL, current_ma)
        width3 = wire_width(VERTICAL, current_ma)
        _, grid = crossing_side(current_ma)

        # the shared height, or the trunk positions to try
        heights = {tech.snap(self.tap_y(pin)) for pin in pins}
        if len(heights) == 1:
            plan = self.plan_bar(pins, heights.pop(), width2, grid, current_ma)
            self.check(net, plan)
            self.draw(net, plan)
            return plan[-1][1]
        if x is not None:
            candidates = [tech.snap(x)]
        else:
            middle = sum(self.tap_range(pin)[0] + self.tap_range(pin)[1] for pin in pins)
            middle = tech.snap(middle / (2 * len(pins)))
            step = pitch()
            candidates = [middle]
            for k in range(1, TRIES + 1):
                candidates += [tech.snap(middle - k * step), tech.snap(middle + k * step)]
        first = None
        for candidate in candidates:
            plan = self.plan_trunk(net, pins, candidate, width2, width3, grid, current_ma)
            try:
                self.check(net, plan)
            except ShortError as error:
                first = first or error
                continue
            self.draw(net, plan)
            return plan[-1][1]
        where = f"at x = {candidates[0]}" if x is not None else \
                f"at any of {len(candidates)} trunk positions"
        raise RouteError(f"net {net} can't be routed {where}: {first}")

    # ------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------

    def check_pin(self, net, pin):
        if pin.layer not in PIN_LAYERS:
            raise ValueError(f"net {net}: a pin on {pin.layer} can't be routed")
        x1, y1, x2, y2 = pin.box
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"net {net}: pin box {pin.box} is empty")
        for box, owner in self.canvas.conductors.get(pin.layer, []):
            if owner == net and box[0] <= x1 + 1e-6 and box[1] <= y1 + 1e-6 \
                    and box[2] >= x2 - 1e-6 and box[3] >= y2 - 1e-6:
                return
        raise RouteError(f"net {net}: the pin {pin.box} on {pin.layer} lies on no shape "
                         f"of net {net}")

    def tap_y(self, pin):
        return (pin.box[1] + pin.box[3]) / 2

    def tap_range(self, pin):
        """x range in which the pin can take its tap."""
        x1, _, x2, _ = pin.box
        if pin.layer == HORIZONTAL:
            return x1, x2
        middle = tech.snap((x1 + x2) / 2)
        return middle, middle

    # ------------------------------------------------------------------
    # Plans: lists of (layer, box), shapes before cuts
    # ------------------------------------------------------------------

    def landing(self, pin, x, y, current_ma):
        """Shapes that take a pin to Metal2 at (x, y)."""
        shapes = []
        if pin.layer == HORIZONTAL:
            return shapes
        if pin.layer == "Metal1":
            columns, rows = cut_grid(via.cuts_for_current("Via1", current_ma))
            cuts = via.cut_boxes("Metal1", x, y, columns, rows)
            return cuts + self.pin_pad(pin, cuts, "Metal1", "V1.c1", "V1.c")

        # pins above Metal2: cuts down to Metal2 with pads on the metals between
        order = list(tech.STACK_METALS)
        top = order.index(pin.layer)
        for level in range(top - 1, order.index(HORIZONTAL) - 1, -1):
            lower = order[level]
            cut = via.CUTS[lower][0]
            columns, rows = cut_grid(via.cuts_for_current(cut, current_ma))
            cuts = via.cut_boxes(lower, x, y, columns, rows)
            shapes += cuts
            if level == top - 1:
                upper_rule = via.CUTS[lower][6]
                side_rule = "Mn.c" if upper_rule == "Mn.c1" else upper_rule
                shapes += self.pin_pad(pin, cuts, pin.layer, upper_rule, side_rule)
            if level > order.index(HORIZONTAL):
                box = self.enclosing(cuts, lower)
                shapes.append((lower, via.pad_box(lower, box)))
        return shapes

    def pin_pad(self, pin, cuts, layer, end_rule, side_rule):
        """A pad on the pin's layer where the pin itself doesn't enclose the cuts.

        The pin encloses them if it covers them by the endcap rule on two
        opposite sides and by the side rule on the other two.
        """
        x1, y1, x2, y2 = via.bounds(cuts)
        end, side = tech.rule(end_rule), tech.rule(side_rule)
        for grow_x, grow_y in ((end, side), (side, end)):
            need = (x1 - grow_x, y1 - grow_y, x2 + grow_x, y2 + grow_y)
            if pin.box[0] <= need[0] + 1e-6 and pin.box[1] <= need[1] + 1e-6 and \
                    pin.box[2] >= need[2] - 1e-6 and pin.box[3] >= need[3] - 1e-6:
                return []
        return [(layer, via.pad_box(layer, via.grow((x1, y1, x2, y2), max(end, side))))]

    def enclosing(self, cuts, lower):
        """Box around cut shapes grown by the larger enclosure of both metals."""
        _, _, _, _, _, lower_rule, upper_rule = via.CUTS[lower]
        margin = max(tech.rule(lower_rule), tech.rule(upper_rule))
        return via.grow(via.bounds(cuts), margin)

    def across(self, y, x1, x2, width, end):
        """Metal2 from x1 to x2 at y, past both ends by end, at least its area."""
        left, right = lengthen(min(x1, x2) - end, max(x1, x2) + end, width)
        half = width / 2
        return (left, tech.snap(y - half), right, tech.snap(y + half))

    def plan_bar(self, pins, y, width, grid, current_ma):
        end = crossing_end(grid)
        xs = []
        plan = []
        for pin in pins:
            x1, x2 = self.tap_range(pin)
            if pin.layer == HORIZONTAL:
                xs += [x1 + end, x2 - end]
            else:
                xs.append(x1)
                plan += self.landing(pin, x1, y, current_ma)
        plan.append((HORIZONTAL, self.across(y, min(xs), max(xs), width, end)))
        return plan

    def plan_trunk(self, net, pins, x, width2, width3, grid, current_ma):
        columns, rows = grid
        _, cut_h, _ = via.cut_array("Metal2", columns, rows)
        end = crossing_end(grid)
        plan = []
        ys = []
        for pin in pins:
            y = tech.snap(self.tap_y(pin))
            ys.append(y)
            low, high = self.tap_range(pin)
            if pin.layer == HORIZONTAL:
                inside = low + end <= x <= high - end
                if not inside:
                    near = low + end if x < low else high - end
                    plan.append((HORIZONTAL, self.across(y, near, x, width2, end)))
                # a pin narrower than the crossing gets a Metal2 bar over it
                elif pin.box[3] - pin.box[1] < cut_h + 2 * tech.rule("Vn.c") - 1e-6:
                    plan.append((HORIZONTAL, self.across(y, x, x, width2, end)))
            else:
                tap = low
                plan += self.landing(pin, tap, y, current_ma)
                plan.append((HORIZONTAL, self.across(y, tap, x, width2, end)))
            plan += via.cut_boxes("Metal2", x, y, columns, rows)
        half = width3 / 2
        low, high = lengthen(min(ys) - end, max(ys) + end, width3)
        trunk = (tech.snap(x - half), low, tech.snap(x + half), high)
        plan.append((VERTICAL, trunk))
        return plan

    def check(self, net, plan):
        """Every conductor of a plan clears every other net's shapes."""
        for layer, box in plan:
            if layer in self.canvas.conductors:
                self.canvas.check_clear(layer, box, net)

    def draw(self, net, plan):
        for layer, box in plan:
            if layer in self.canvas.conductors:
                self.canvas.box(layer, *box, net=net, check=True)
            else:
                self.canvas.box(layer, *box)
