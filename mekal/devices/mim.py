# ============================================================================
# mim.py : cap_cmim unit, MIM on Metal5 with its TopMetal1 plate
# ============================================================================

from mekal import tech

# TopVia1 cuts on one side of a unit's top plate at most; a wide unit gets
# them spread evenly, which bounds the cut count that extraction reads
CUTS_MOST = 16


# ----------------------------------------------------------------------------
# Record checks
# ----------------------------------------------------------------------------


def check_size(w, l):
    """A unit's MIM box must meet the width and area rules."""
    for name, value in (("w", w), ("l", l)):
        tech.check_length(name, value)
        if value < tech.rule("MIM.a") - 1e-9:
            raise tech.RuleError(f"{name}: {value} um is under the least MIM width "
                                 f"{tech.rule('MIM.a')} um (MIM.a)")
    area = w * l
    if area < tech.rule("MIM.f") - 1e-9:
        raise tech.RuleError(f"w, l: a unit of {area:.4f} um2 is under the least MIM area "
                             f"{tech.rule('MIM.f')} um2 (MIM.f)")
    if area > tech.rule("MIM.g") + 1e-9:
        raise tech.RuleError(f"w, l: a unit of {area:.4f} um2 is over the largest MIM area "
                             f"{tech.rule('MIM.g')} um2 (MIM.g)")


def capacitance_ff(w, l):
    """Typical capacitance of one unit from the process's area and perimeter figures."""
    return tech.MIM_AREA_FF * w * l + tech.MIM_PERIMETER_FF * 2 * (w + l)


# ----------------------------------------------------------------------------
# Geometry, with the MIM box at the origin
# ----------------------------------------------------------------------------


def cut_centres(length):
    """Centres of the TopVia1 cuts along one side of a unit."""
    # Work in whole grid steps and round the first centre alone. Rounding
    # each centre on its own, from a first one half a step off the grid,
    # left some cuts one step under TV1.b.
    steps = round(length / tech.GRID)
    side = round(tech.rule("TV1.a") / tech.GRID)
    space = round(tech.rule("TV1.b") / tech.GRID)
    inset = round(tech.rule("MIM.d") / tech.GRID) + side // 2
    fit = (steps - 2 * inset + side + space) // (side + space)
    count = max(1, min(fit, CUTS_MOST))
    if count == 1:
        pitch = 0
    elif fit <= CUTS_MOST:
        pitch = side + space
    else:
        pitch = (steps - 2 * inset) // (count - 1)
    first = (steps - (count - 1) * pitch) // 2
    return [round((first + index * pitch) * tech.GRID, 4) for index in range(count)]


def plate_box(w, l):
    """TopMetal1 over a unit: its cuts by TV1.d, and at least TM1.a on each side."""
    half = tech.rule("TV1.a") / 2 + tech.rule("TV1.d")
    xs, ys = cut_centres(w), cut_centres(l)
    x1, x2 = xs[0] - half, xs[-1] + half
    y1, y2 = ys[0] - half, ys[-1] + half
    least = tech.rule("TM1.a")
    if x2 - x1 < least:
        x1 = tech.snap((w - least) / 2)
        x2 = x1 + least
    if y2 - y1 < least:
        y1 = tech.snap((l - least) / 2)
        y2 = y1 + least
    return (tech.snap(x1), tech.snap(y1), tech.snap(x2), tech.snap(y2))


def draw_unit(canvas, x, y, w, l):
    """MIM and its TopVia1 cuts with the MIM's lower left corner at (x, y)."""
    canvas.box("MIM", x, y, x + w, y + l)
    half = tech.rule("TV1.a") / 2
    for cx in cut_centres(w):
        for cy in cut_centres(l):
            canvas.box("TopVia1", x + cx - half, y + cy - half, x + cx + half, y + cy + half)
