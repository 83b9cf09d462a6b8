# ============================================================================
# via.py : contact and via stacks from Activ or GatPoly up to Metal3
# ============================================================================

import math

from mekal import tech

# ----------------------------------------------------------------------------
# Cut layers between conductors, bottom to top
# ----------------------------------------------------------------------------

CUTS = {
    # lower layer: (cut, size, space, space in a large array, large array,
    #               lower enclosure, upper enclosure)
    "Activ":   ("Cont",    "Cnt.a", "Cnt.b", "Cnt.b1", 4, "Cnt.c", "M1.c1"),
    "GatPoly": ("Cont",    "Cnt.a", "Cnt.b", "Cnt.b1", 4, "Cnt.d", "M1.c1"),
    "Metal1":  ("Via1",    "V1.a",  "V1.b",  "V1.b1",  3, "V1.c1", "Mn.c1"),
    "Metal2":  ("Via2",    "Vn.a",  "Vn.b",  "Vn.b1",  3, "Vn.c1", "Mn.c1"),
    "Metal3":  ("Via3",    "Vn.a",  "Vn.b",  "Vn.b1",  3, "Vn.c1", "Mn.c1"),
    "Metal4":  ("Via4",    "Vn.a",  "Vn.b",  "Vn.b1",  3, "Vn.c1", "Mn.c1"),
    "Metal5":  ("TopVia1", "TV1.a", "TV1.b", "TV1.b",  3, "TV1.c", "TV1.d"),
}

UPPER = {"Activ": "Metal1", "GatPoly": "Metal1", "Metal1": "Metal2", "Metal2": "Metal3",
         "Metal3": "Metal4", "Metal4": "Metal5", "Metal5": "TopMetal1"}

# least area of a pad, or the least width where a layer has no area rule
PAD = {"Metal1": "M1.d", "Metal2": "Mn.d", "Metal3": "Mn.d", "Metal4": "Mn.d",
       "Metal5": "Mn.d"}
PAD_SIDE = {"TopMetal1": "TM1.a"}


def cuts_for_current(cut, current_ma):
    """Cuts that carry a path current within the process's limit per cut."""
    if current_ma < 0:
        raise ValueError(f"current_ma: {current_ma} is negative")
    return max(1, math.ceil(current_ma / tech.CUT_MAX_MA[cut] - 1e-9))


def cut_array(lower, columns, rows):
    """Size of a cut array and its pitch, in um."""
    cut, size, space, space_large, large, _, _ = CUTS[lower]
    pitch = tech.rule(size) + tech.rule(space)
    if columns > large and rows > large:
        pitch = tech.rule(size) + tech.rule(space_large)
    width = columns * pitch - (pitch - tech.rule(size))
    height = rows * pitch - (pitch - tech.rule(size))
    return width, height, pitch


def cut_boxes(lower, x, y, columns, rows):
    """Boxes of a cut array centred on (x, y), as (cut layer, box) pairs."""
    cut, size, *_ = CUTS[lower]
    width, height, pitch = cut_array(lower, columns, rows)
    side = tech.rule(size)
    x0 = tech.snap(x - width / 2)
    y0 = tech.snap(y - height / 2)
    return [(cut, (tech.snap(x0 + i * pitch), tech.snap(y0 + j * pitch),
                   tech.snap(x0 + i * pitch + side), tech.snap(y0 + j * pitch + side)))
            for i in range(columns) for j in range(rows)]


def bounds(shapes):
    """Box around (layer, box) pairs."""
    return (min(box[0] for _, box in shapes), min(box[1] for _, box in shapes),
            max(box[2] for _, box in shapes), max(box[3] for _, box in shapes))


def draw_cuts(canvas, lower, x, y, columns, rows):
    """A cut array centred on (x, y); returns its bounding box."""
    cuts = cut_boxes(lower, x, y, columns, rows)
    for cut, box in cuts:
        canvas.box(cut, *box)
    return bounds(cuts)


def grow(box, margin):
    return (tech.snap(box[0] - margin), tech.snap(box[1] - margin),
            tech.snap(box[2] + margin), tech.snap(box[3] + margin))


def pad_box(layer, box):
    """Grow a metal pad to the least square that meets the area rule."""
    if layer in PAD_SIDE:
        side = tech.rule(PAD_SIDE[layer])
    else:
        side = tech.snap_up(math.sqrt(tech.rule(PAD[layer])))
    x1, y1, x2, y2 = box
    if x2 - x1 < side:
        grow_x = tech.snap_up((side - (x2 - x1)) / 2)
        x1, x2 = x1 - grow_x, x2 + grow_x
    if y2 - y1 < side:
        grow_y = tech.snap_up((side - (y2 - y1)) / 2)
        y1, y2 = y1 - grow_y, y2 + grow_y
    return (tech.snap(x1), tech.snap(y1), tech.snap(x2), tech.snap(y2))


def via_stack(canvas, net, x, y, bottom, top, columns=1, rows=1, check=True):
    """Cuts and pads from bottom to top, centred on (x, y).

    bottom is Activ, GatPoly or a metal, top is a metal above it. The
    bottom layer's own shape is the caller's; the stack draws the cuts and
    every metal pad above it. Returns the top pad's box.
    """
    order = ["GatPoly" if bottom == "GatPoly" else "Activ"] + list(tech.STACK_METALS)
    if bottom not in ("Activ", "GatPoly") + tech.STACK_METALS or top not in tech.STACK_METALS:
        raise ValueError(f"via stack from {bottom} to {top} is not drawn")
    start = order.index(bottom)
    end = order.index(top)
    if end <= start:
        raise ValueError(f"via stack from {bottom} to {top} goes nowhere")
    pads = {}
    for level in range(start, end):
        lower = order[level]
        upper = UPPER[lower]
        cuts = draw_cuts(canvas, lower, x, y, columns, rows)
        _, _, _, _, _, lower_enclosure, upper_enclosure = CUTS[lower]
        if lower in tech.STACK_METALS:
            needed = grow(cuts, tech.rule(lower_enclosure))
            pads[lower] = _union(pads.get(lower), needed)
        pads[upper] = _union(pads.get(upper), grow(cuts, tech.rule(upper_enclosure)))
    top_box = None
    for layer, box in pads.items():
        box = pad_box(layer, box)
        canvas.box(layer, *box, net=net, check=check)
        if layer == top:
            top_box = box
    return top_box


def _union(first, second):
    if first is None:
        return second
    return (min(first[0], second[0]), min(first[1], second[1]),
            max(first[2], second[2]), max(first[3], second[3]))
