# ============================================================================
# mos.py : rows of sg13_hv_nmos and sg13_hv_pmos fingers
# ============================================================================

from dataclasses import dataclass, field

from mekal import tech
from mekal.devices import via

DUMMY = None

# ----------------------------------------------------------------------------
# Row dimensions, from the rules
# ----------------------------------------------------------------------------


def strip_width():
    """Source or drain strip between two gates, holding one contact column."""
    return tech.snap(tech.rule("Cnt.a") + 2 * tech.rule("Cnt.f"))


def bar_gap():
    """Activ edge to a gate bar: end cap of the fingers that stop, then poly space."""
    return tech.snap(tech.rule("Gat.c") + tech.rule("Gat.b"))


def bar_height():
    return tech.snap(tech.rule("Cnt.a") + 2 * tech.rule("Cnt.d"))


def strip_metal():
    """Metal1 width on a strip: a contact with end-cap enclosure on both sides.

    This also holds a Via1 cut with its side enclosure (V1.a, V1.c).
    """
    return tech.snap_up(max(tech.rule("Cnt.a") + 2 * tech.rule("M1.c1"),
                            tech.rule("V1.a") + 2 * tech.rule("V1.c")))


def track_width():
    return tech.snap_up(tech.rule("V1.a") + 2 * tech.rule("Mn.c"))


def track_space_rule(width):
    """Rule of the Metal2 space beside a track of a width, Mn.e past its width."""
    return "Mn.e" if width > tech.CONDUCTORS["Metal2"][2] + 1e-9 else "Mn.b"


def track_space(width):
    return tech.rule(track_space_rule(width))


def track_pitch(width=None):
    """Pitch of Metal2 tracks of a width, the least by default."""
    width = tech.centred_width(width or track_width())
    return tech.snap_up(width + track_space(width))


def bar_reach():
    """Activ edge to the near edge of a gate bar's Metal2 track."""
    return tech.snap(bar_gap() + bar_height() / 2 - track_width() / 2)


def least_w_for_tracks(count, width=None):
    """Finger width that holds count Metal2 tracks over the Activ.

    The Via1 cuts need their Metal1 endcap inside the strip, and a track
    wider than its cut overhangs the Activ, so the outer tracks must also
    keep their space from the gate bars' tracks above and below the row.
    """
    width = tech.centred_width(width or track_width())
    span = (count - 1) * track_pitch(width)
    cuts = span + tech.rule("V1.a") + 2 * tech.rule("V1.c1")
    tracks = span + width + 2 * (track_space(width) - bar_reach())
    return tech.snap_up(max(cuts, tracks))


def track_rules(width=None):
    """Rules that set the least finger width under tracks of a width, for messages."""
    width = tech.centred_width(width or track_width())
    return f"Mn.a, {track_space_rule(width)}, V1.c1"


def least_l(model):
    return tech.rule(tech.DEVICE_MIN_L_RULE[model])


def check_size(model, w, l, tracks, track_w=None):
    """L and finger width of a row that carries Metal2 tracks over its fingers."""
    least = least_l(model)
    if l < least - 1e-9:
        raise tech.RuleError(
            f"l: {l} um is under {least} um, the least L of {model} "
            f"({tech.DEVICE_MIN_L_RULE[model]})")
    least_w = tech.DEVICE_MIN_W[model]
    if w < least_w - 1e-9:
        raise tech.RuleError(f"w: {w} um is under {least_w} um, the least W of {model}")
    need = least_w_for_tracks(tracks, track_w)
    if w < need - 1e-9:
        raise tech.RuleError(
            f"w: {w} um can't hold {tracks} Metal2 tracks over the fingers "
            f"({track_rules(track_w)}); the least is {need} um")


# ----------------------------------------------------------------------------
# Row description and result
# ----------------------------------------------------------------------------


@dataclass
class RowSpec:
    model: str              # sg13_hv_nmos or sg13_hv_pmos
    w: float                # width of one finger
    l: float
    gates: list             # gate net of each finger, DUMMY for a dummy
    strips: list            # net of each diffusion strip, one more than gates
    top: str                # gate net strapped above the row
    bottom: str = None      # gate net strapped below the row
    off: str = "B"          # gate net of the dummies, the row's off level
    implants: bool = True   # draw thick oxide, pSD and NWell around the row
    tracks: list = field(default_factory=list)   # strip nets, bottom to top
    track_w: float = 0.0    # width of the tracks over the Activ, 0 for the least
    low_pads: tuple = ()    # dummies, by gate index, whose pad sits under the row


@dataclass
class Row:
    activ: tuple
    fingers: list           # x range of each finger
    strip_x: list           # x centre of each strip
    track_y: dict           # net: y centre of its Metal2 track over the Activ
    track_span: dict        # net: (x1, x2) of its track
    bars: dict              # net: gate bar box (GatPoly and Metal1)
    bar_track: dict         # net: Metal2 track box over its bar
    dummy_pads: list        # Metal1 pad box of each dummy gate
    outline: tuple          # every shape of the row, wells and implants too


def stretch(x1, x2, area_rule, width=None):
    """Lengthen a track about its centre until it meets the area rule."""
    least = tech.snap_up(tech.rule(area_rule) / (width or track_width()))
    if x2 - x1 >= least:
        return x1, x2
    centre = (x1 + x2) / 2
    return tech.snap(centre - least / 2 - tech.GRID), tech.snap(centre + least / 2 + tech.GRID)


def implants(canvas, model, activ):
    """Thick oxide, and for the PMOS its implant and well, around an Activ box."""
    over = max(tech.rule("TGO.a"), tech.rule("TGO.c"))
    outline = via.grow(activ, over)
    canvas.box("ThickGateOx", *outline)
    if model == "sg13_hv_pmos":
        canvas.box("pSD", *via.grow(activ, tech.rule("pSD.i1")))
        outline = via.grow(activ, tech.rule("NW.c1"))
        canvas.box("NWell", *outline)
    return outline


def implants_over(canvas, model, rows):
    """Thick oxide, implant and well over the Activ of several rows at once."""
    activ = (min(r.activ[0] for r in rows), min(r.activ[1] for r in rows),
             max(r.activ[2] for r in rows), max(r.activ[3] for r in rows))
    return implants(canvas, model, activ)


def row_length(spec):
    count = len(spec.gates)
    return tech.snap(count * spec.l + (count + 1) * strip_width())


# ----------------------------------------------------------------------------
# Row
# ----------------------------------------------------------------------------


def draw_row(canvas, spec, x0, y0):
    """Draw one row with its Activ at (x0, y0); returns its geometry."""
    if len(spec.strips) != len(spec.gates) + 1:
        raise ValueError("a row needs one strip more than it has fingers")
    sd = strip_width()
    length = row_length(spec)
    w = spec.w
    activ = canvas.box("Activ", x0, y0, x0 + length, y0 + w)

    # fingers and strips
    fingers = []
    strip_x = []
    x = x0
    for index in range(len(spec.gates)):
        strip_x.append(tech.snap(x + sd / 2))
        x = tech.snap(x + sd)
        fingers.append((x, tech.snap(x + spec.l)))
        x = tech.snap(x + spec.l)
    strip_x.append(tech.snap(x + sd / 2))

    # source and drain contacts with their Metal1
    contact = tech.rule("Cnt.a")
    space = tech.rule("Cnt.b")
    inset = tech.rule("Cnt.c")
    count = max(1, int((w - 2 * inset + space) // (contact + space) + 1e-9))
    half_metal = strip_metal() / 2
    for net, xc in zip(spec.strips, strip_x):
        via.draw_cuts(canvas, "Activ", xc, y0 + w / 2, 1, count)
        canvas.box("Metal1", xc - half_metal, y0, xc + half_metal, y0 + w, net=net)

    # Metal2 tracks over the Activ, one per strip net
    track_y = {}
    track_span = {}
    if spec.tracks:
        width = tech.centred_width(spec.track_w or track_width())
        pitch = track_pitch(width)
        span = (len(spec.tracks) - 1) * pitch
        least = least_w_for_tracks(len(spec.tracks), width)
        if w < least - 1e-6:
            raise tech.RuleError(
                f"w: {w} um holds fewer than {len(spec.tracks)} Metal2 tracks "
                f"({track_rules(width)}); use w >= {least}")
        first = tech.snap(y0 + w / 2 - span / 2)
        half = width / 2
        for index, net in enumerate(spec.tracks):
            yc = tech.snap(first + index * pitch)
            cuts = via.bounds([("Via1", via.draw_cuts(canvas, "Metal1", xc, yc, 1, 1))
                               for n, xc in zip(spec.strips, strip_x) if n == net])
            x1, x2 = stretch(cuts[0] - tech.rule("Mn.c1"), cuts[2] + tech.rule("Mn.c1"),
                             "Mn.d", width)
            box = canvas.box("Metal2", x1, yc - half, x2, yc + half, net=net, check=True)
            track_y[net] = yc
            track_span[net] = (box[0], box[2])

    # gate fingers, bars and dummy pads
    gap = bar_gap()
    height = bar_height()
    top_y = (tech.snap(y0 + w + gap), tech.snap(y0 + w + gap + height))
    bottom_y = (tech.snap(y0 - gap - height), tech.snap(y0 - gap))
    end_cap = tech.rule("Gat.c")
    bars = {}
    bar_track = {}
    dummy_pads = []
    for net, where in ((spec.top, top_y), (spec.bottom, bottom_y)):
        if net is None:
            continue
        members = [f for g, f in zip(spec.gates, fingers) if g == net]
        if not members:
            raise ValueError(f"gate net {net} has no finger in the row")
        box = (members[0][0], where[0], members[-1][1], where[1])
        canvas.box("GatPoly", *box, net=net)
        canvas.box("Metal1", *box, net=net)
        # The track's ends are taken from the drawn cuts: a finger of an odd
        # number of grid steps has its centre between two grid points.
        cuts = []
        for x1, x2 in members:
            xc = (x1 + x2) / 2
            via.draw_cuts(canvas, "GatPoly", xc, (where[0] + where[1]) / 2, 1, 1)
            cuts.append(("Via1", via.draw_cuts(canvas, "Metal1", xc,
                                               (where[0] + where[1]) / 2, 1, 1)))
        cuts = via.bounds(cuts)
        half = track_width() / 2
        yc = (where[0] + where[1]) / 2
        x1, x2 = stretch(cuts[0] - tech.rule("Mn.c1"), cuts[2] + tech.rule("Mn.c1"), "Mn.d")
        bar_track[net] = canvas.box("Metal2", x1, yc - half, x2, yc + half, net=net,
                                    check=True)
        bars[net] = box
    for index, (gate, (x1, x2)) in enumerate(zip(spec.gates, fingers)):
        if gate is DUMMY and index in spec.low_pads:
            canvas.box("GatPoly", x1, bottom_y[0], x2, y0 + w + end_cap, net=spec.off)
            via.draw_cuts(canvas, "GatPoly", (x1 + x2) / 2, (bottom_y[0] + bottom_y[1]) / 2,
                          1, 1)
            pad = canvas.box("Metal1", x1, bottom_y[0], x2, bottom_y[1], net=spec.off)
            dummy_pads.append(pad)
        elif gate == spec.top:
            canvas.box("GatPoly", x1, y0 - end_cap, x2, top_y[0], net=gate)
        elif gate is not None and gate == spec.bottom:
            canvas.box("GatPoly", x1, bottom_y[1], x2, y0 + w + end_cap, net=gate)
        elif gate is DUMMY:
            canvas.box("GatPoly", x1, y0 - end_cap, x2, top_y[1], net=spec.off)
            via.draw_cuts(canvas, "GatPoly", (x1 + x2) / 2, (top_y[0] + top_y[1]) / 2, 1, 1)
            pad = canvas.box("Metal1", x1, top_y[0], x2, top_y[1], net=spec.off)
            dummy_pads.append(pad)
        else:
            raise ValueError(f"gate net {gate} is neither strapped nor a dummy")

    # thick oxide, implant and well; rows that share them leave them out
    outline = via.grow(activ, tech.rule("NW.c1") if spec.model == "sg13_hv_pmos"
                       else max(tech.rule("TGO.a"), tech.rule("TGO.c")))
    if spec.implants:
        outline = implants(canvas, spec.model, activ)
    low = min(outline[1], (bottom_y[0] if spec.bottom or spec.low_pads else outline[1]))
    high = max(outline[3], top_y[1])
    outline = (outline[0], low, outline[2], high)
    return Row(activ, fingers, strip_x, track_y, track_span, bars, bar_track,
               dummy_pads, outline)
