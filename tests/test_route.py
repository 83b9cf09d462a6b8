# ============================================================================
# test_route.py : Manhattan router on Metal2 and Metal3
# ============================================================================

import pytest

from connect import Nets, centre
from mekal import route, tech
from mekal.devices import via
from mekal.canvas import Canvas, ShortError
from mekal.route import Pin, RouteError, Router

# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------


def track(canvas, net, x1, y, x2):
    """A Metal2 track of the least width centred at y."""
    half = tech.rule("Mn.a") / 2
    box = canvas.box("Metal2", x1, y - half, x2, y + half, net=net, check=True)
    return Pin("Metal2", box)


def two_nets(canvas):
    a = [track(canvas, "A", 0.0, 0.0, 2.0), track(canvas, "A", 0.0, 5.0, 2.0)]
    b = [track(canvas, "B", 3.0, 1.0, 5.0), track(canvas, "B", 3.0, 6.0, 5.0)]
    return a, b


def count_shapes(canvas):
    return sum(canvas.cell.shapes(index).size() for index in canvas.layers.values())


# ----------------------------------------------------------------------------
# Two nets side by side
# ----------------------------------------------------------------------------


def test_trunks_at_least_spacing():
    canvas = Canvas("side")
    a, b = two_nets(canvas)
    router = Router(canvas)
    first = router.route("A", a, x=1.0)
    second = router.route("B", b, x=tech.snap(1.0 + route.pitch()))
    assert second[0] - first[2] == pytest.approx(tech.rule("Mn.b"))
    nets = Nets(canvas.layout, canvas.cell)
    assert nets.at("Metal2", *centre(a[0].box)) == nets.at("Metal2", *centre(a[1].box))
    assert nets.at("Metal2", *centre(b[0].box)) == nets.at("Metal2", *centre(b[1].box))
    assert nets.at("Metal2", *centre(a[0].box)) != nets.at("Metal2", *centre(b[0].box))


@pytest.mark.parametrize("order", ["A then B", "B then A"])
def test_trunk_one_step_too_near(order):
    canvas = Canvas("near")
    pins = dict(zip("AB", two_nets(canvas)))
    router = Router(canvas)
    x = {"A": 1.0, "B": tech.snap(1.0 + route.pitch() - tech.GRID)}
    first, second = order.split(" then ")
    router.route(first, pins[first], x=x[first])
    before = count_shapes(canvas)
    with pytest.raises(RouteError) as caught:
        router.route(second, pins[second], x=x[second])
    assert f"net {second}" in str(caught.value) and f"net {first}" in str(caught.value)
    assert count_shapes(canvas) == before


# ----------------------------------------------------------------------------
# Blocked routes
# ----------------------------------------------------------------------------


def test_blocked_route_fails():
    canvas = Canvas("blocked")
    a, _ = two_nets(canvas)
    reach = route.TRIES * route.pitch() + 5
    canvas.box("Metal3", -reach, -1.0, reach, 6.0, net="C")
    before = count_shapes(canvas)
    with pytest.raises(RouteError, match="net A.*net C"):
        Router(canvas).route("A", a)
    assert count_shapes(canvas) == before


def test_search_finds_the_free_track():
    canvas = Canvas("search")
    a, _ = two_nets(canvas)
    canvas.box("Metal3", -2.0, -1.0, 1.2, 6.0, net="C")
    trunk = Router(canvas).route("A", a)
    assert trunk[0] >= 1.2 + tech.rule("Mn.b") - 1e-9


def test_bar_across_another_net_fails():
    canvas = Canvas("bar")
    pins = [track(canvas, "A", 0.0, 0.0, 1.0), track(canvas, "A", 4.0, 0.0, 5.0)]
    track(canvas, "B", 2.0, 0.0, 3.0)
    with pytest.raises(ShortError, match="net A.*net B"):
        Router(canvas).route("A", pins)


def test_pin_off_its_net_fails():
    canvas = Canvas("off")
    a, b = two_nets(canvas)
    with pytest.raises(RouteError, match="lies on no shape of net A"):
        Router(canvas).route("A", [a[0], b[0]])


def test_single_pin_fails():
    canvas = Canvas("single")
    a, _ = two_nets(canvas)
    with pytest.raises(ValueError, match="two pins"):
        Router(canvas).route("A", a[:1])


# ----------------------------------------------------------------------------
# Pins on several layers
# ----------------------------------------------------------------------------


def test_pins_on_three_layers():
    canvas = Canvas("three")
    m1 = canvas.box("Metal1", 0.0, 0.0, 0.4, 0.4, net="N", check=True)
    m2 = track(canvas, "N", 2.0, 3.0, 4.0).box
    m3 = canvas.box("Metal3", 5.0, 6.0, 5.2, 7.0, net="N", check=True)
    other = track(canvas, "M", 2.0, 4.0, 4.0).box
    pins = [Pin("Metal1", m1), Pin("Metal2", m2), Pin("Metal3", m3)]
    Router(canvas).route("N", pins)
    nets = Nets(canvas.layout, canvas.cell)
    found = {nets.at(pin.layer, *centre(pin.box)) for pin in pins}
    assert len(found) == 1 and None not in found
    assert nets.at("Metal2", *centre(other)) not in found


def test_pins_on_the_top_metals():
    canvas = Canvas("top")
    m5 = canvas.box("Metal5", 0.0, 0.0, 2.0, 2.0, net="T", check=True)
    tm = canvas.box("TopMetal1", 6.0, 8.0, 8.0, 10.0, net="T", check=True)
    pins = [Pin("Metal5", m5), Pin("TopMetal1", tm)]
    # each pin drops to Metal2 and crosses up to the trunk again
    Router(canvas).route("T", pins)
    nets = Nets(canvas.layout, canvas.cell)
    assert nets.at("Metal5", 1.0, 1.0) == nets.at("TopMetal1", 7.0, 9.0) is not None
    for cut, count in (("Via2", 4), ("Via3", 2), ("Via4", 2), ("TopVia1", 1)):
        assert canvas.cell.shapes(canvas.layer(cut)).size() == count


# ----------------------------------------------------------------------------
# Path current
# ----------------------------------------------------------------------------

# current, Via2 cuts at each crossing (the squarest array), least wire width

@pytest.mark.parametrize("current, cuts, width", [
    (0.0, 1, 0.2), (0.4, 1, 0.2), (0.41, 2, 0.2), (0.6, 2, 0.2),
    (0.61, 2, 0.31), (1.5, 4, 0.75), (3.0, 9, 1.5),
])
def test_cuts_and_width_follow_current(current, cuts, width):
    canvas = Canvas("current")
    a, _ = two_nets(canvas)
    trunk = Router(canvas).route("A", a, current_ma=current, x=1.0)
    assert canvas.cell.shapes(canvas.layer("Via2")).size() == 2 * cuts
    assert trunk[2] - trunk[0] == pytest.approx(max(width, route.wire_width("Metal3", current)))
    assert trunk[2] - trunk[0] >= width - 1e-9


def test_line_width_limits():
    assert tech.line_width("Metal2", 0.6) == tech.rule("Mn.a")
    assert tech.line_width("Metal2", 0.601) > 0.30
    assert tech.line_width("Metal2", 4.0) == pytest.approx(2.0)
    assert tech.line_width("Metal1", 0.36) == tech.rule("M1.a")
    assert tech.line_width("Metal1", 0.5) == pytest.approx(0.5)
    with pytest.raises(ValueError, match="current_ma"):
        tech.line_width("Metal2", -1.0)


@pytest.mark.parametrize("current", [0.0, 1.5])
def test_bar_covers_its_cuts(current):
    # two Metal1 pins at one height: every Via1 cut lies under the Metal2 bar
    # with the endcap on both ends of the bar
    canvas = Canvas("bar_cuts")
    first = canvas.box("Metal1", 0.0, 0.0, 2.0, 2.0, net="N", check=True)
    second = canvas.box("Metal1", 6.0, 0.0, 8.0, 2.0, net="N", check=True)
    bar = Router(canvas).route("N", [Pin("Metal1", first), Pin("Metal1", second)],
                               current_ma=current)
    cuts = [shape.dbox for shape in canvas.cell.shapes(canvas.layer("Via1")).each()]
    assert len(cuts) == 2 * route.cut_grid(via.cuts_for_current("Via1", current))[0] * \
        route.cut_grid(via.cuts_for_current("Via1", current))[1]
    end = tech.rule("Mn.c1")
    assert min(cut.left for cut in cuts) - bar[0] >= end - 1e-9
    assert bar[2] - max(cut.right for cut in cuts) >= end - 1e-9
    assert min(cut.bottom for cut in cuts) >= bar[1] and max(cut.top for cut in cuts) <= bar[3]
