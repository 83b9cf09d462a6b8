# ============================================================================
# tech.py : SG13G2 layers and layout rule values, by rule name
# ============================================================================
# Rule values in um from "SG13G2 Open Source Layout Rules" (Rev. 0.4),
# sections 2, 5, 6.4, 6.11 and 7.2.

import math

KIT = "ihp-sg13g2"
GRID = 0.005
DBU = 0.001

# ----------------------------------------------------------------------------
# Layers (GDS number, datatype)
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":         (1, 0),
    "GatPoly":       (5, 0),
    "Cont":          (6, 0),
    "nSD":           (7, 0),
    "Metal1":        (8, 0),
    "Metal1.pin":    (8, 2),
    "Metal1.text":   (8, 25),
    "Metal2":        (10, 0),
    "Metal2.pin":    (10, 2),
    "Metal2.text":   (10, 25),
    "pSD":           (14, 0),
    "Via1":          (19, 0),
    "Via2":          (29, 0),
    "Metal3":        (30, 0),
    "Metal3.pin":    (30, 2),
    "Metal3.text":   (30, 25),
    "NWell":         (31, 0),
    "MIM":           (36, 0),
    "ThickGateOx":   (44, 0),
    "Via3":          (49, 0),
    "Metal4":        (50, 0),
    "TEXT":          (63, 0),
    "Via4":          (66, 0),
    "Metal5":        (67, 0),
    "TopVia1":       (125, 0),
    "TopMetal1":     (126, 0),
}

# metals that carry port labels
METALS = ("Metal1", "Metal2", "Metal3")

# every metal that a via stack joins, bottom to top
STACK_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")

# ----------------------------------------------------------------------------
# Rule values
# ----------------------------------------------------------------------------

RULES = {
    # NWell
    "NW.a":    0.62,
    "NW.b":    0.62,
    "NW.c1":   0.62,
    "NW.d1":   0.62,
    "NW.e":    0.24,
    "NW.f":    0.24,
    "NW.f1":   0.62,
    # Activ
    "Act.a":   0.15,
    "Act.b":   0.21,
    "Act.c":   0.23,
    "Act.d":   0.122,
    "Act.e":   0.15,
    # ThickGateOx
    "TGO.a":   0.27,
    "TGO.b":   0.27,
    "TGO.c":   0.34,
    "TGO.d":   0.34,
    "TGO.f":   0.86,
    # GatPoly
    "Gat.a":   0.13,
    "Gat.a3":  0.45,
    "Gat.a4":  0.40,
    "Gat.b":   0.18,
    "Gat.b1":  0.25,
    "Gat.c":   0.18,
    "Gat.d":   0.07,
    "Gat.e":   0.09,
    # rhigh resistor
    "Rhi.a":   0.50,
    # pSD
    "pSD.a":   0.31,
    "pSD.b":   0.31,
    "pSD.c":   0.18,
    "pSD.c1":  0.03,
    "pSD.d":   0.18,
    "pSD.d1":  0.03,
    "pSD.i1":  0.40,
    "pSD.j1":  0.40,
    "pSD.l":   0.25,
    # Cont
    "Cnt.a":   0.16,
    "Cnt.b":   0.18,
    "Cnt.b1":  0.20,
    "Cnt.c":   0.07,
    "Cnt.d":   0.07,
    "Cnt.e":   0.14,
    "Cnt.f":   0.11,
    "Cnt.g1":  0.09,
    "Cnt.g2":  0.09,
    # Metal1
    "M1.a":    0.16,
    "M1.b":    0.18,
    "M1.c":    0.00,
    "M1.c1":   0.05,
    "M1.d":    0.09,
    "M1.e":    0.22,
    # Metal2 to Metal5
    "Mn.a":    0.20,
    "Mn.b":    0.21,
    "Mn.c":    0.005,
    "Mn.c1":   0.05,
    "Mn.d":    0.144,
    "Mn.e":    0.24,
    "Mn.f":    0.60,
    "Mn.f.run": 10.0,      # parallel run past which Mn.f holds
    # Via1
    "V1.a":    0.19,
    "V1.b":    0.22,
    "V1.b1":   0.29,
    "V1.c":    0.01,
    "V1.c1":   0.05,
    # Via2 to Via4
    "Vn.a":    0.19,
    "Vn.b":    0.22,
    "Vn.b1":   0.29,
    "Vn.c":    0.005,
    "Vn.c1":   0.05,
    # TopVia1 and TopMetal1
    "TV1.a":   0.42,
    "TV1.b":   0.42,
    "TV1.c":   0.10,
    "TV1.d":   0.42,
    "TM1.a":   1.64,
    "TM1.b":   1.64,
    # MIM (MIM.f, MIM.g and MIM.gR in um2)
    "MIM.a":   1.14,
    "MIM.b":   0.60,
    "MIM.c":   0.60,
    "MIM.d":   0.36,
    "MIM.e":   0.60,
    "MIM.f":   1.30,
    "MIM.g":   5625.0,
    "MIM.gR":  174800.0,
    # Latch-up
    "LU.a":    20.0,
    "LU.b":    20.0,
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# least drawn width of one finger, as the kit's device library allows
DEVICE_MIN_W = {"sg13_hv_nmos": 0.30, "sg13_hv_pmos": 0.30}

# least L by rule name
DEVICE_MIN_L_RULE = {"sg13_hv_nmos": "Gat.a3", "sg13_hv_pmos": "Gat.a4"}

MOS_MODELS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}


class RuleError(ValueError):
    """A parameter record breaks a layout rule or a generator limit."""


def rule(name):
    return RULES[name]


def snap(value):
    """Round a length in um to the 5 nm grid."""
    return round(round(value / GRID) * GRID, 4)


def snap_up(value):
    """Round a length in um up to the 5 nm grid."""
    steps = value / GRID
    whole = round(steps)
    if abs(steps - whole) < 1e-6:
        return round(whole * GRID, 4)
    return round(math.ceil(steps) * GRID, 4)


def centred_width(value):
    """Round a width up to a whole number of 10 nm.

    A wire drawn about a centre on the grid then has both edges on the grid,
    so neither edge is rounded on its own and the pitch to a neighbour holds.
    """
    return snap_up(2 * snap_up(value / 2))


def check_count(name, value):
    """A count parameter must be a whole number."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise RuleError(f"{name}: {value!r} is not a whole number")


def check_length(name, value):
    """A length parameter must be a number in um on the 5 nm grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"{name}: {value!r} is not a length in um")
    if abs(snap(value) - value) > 1e-9:
        raise RuleError(f"{name}: {value} um is off the 5 nm grid")


def check_type(value):
    """A device type, n or p."""
    if value not in MOS_MODELS:
        raise RuleError(f"type: '{value}' is not a device type (n or p)")


def check_kit(kit):
    if kit != KIT:
        raise RuleError(f"kit: '{kit}' is not supported; mekal draws for {KIT} only")

# ----------------------------------------------------------------------------
# Electrical figures ("SG13G2 Open Source Process Specification", 2.12, 2.13, 2.15)
# ----------------------------------------------------------------------------

SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088}

CUT_MAX_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4,
              "TopVia1": 1.4}

# MIM capacitance per area (CMIMA, fF/um2) and per perimeter (CMIMP, fF/um), 2.12
MIM_AREA_FF      = 1.5
MIM_PERIMETER_FF = 0.040

# metal: (current of a narrow line in mA, up to this width in um, mA per um above)
LINE_MAX_MA = {
    "Metal1":    (0.36, 0.36, 1.0),
    "Metal2":    (0.6,  0.30, 2.0),
    "Metal3":    (0.6,  0.30, 2.0),
    "Metal4":    (0.6,  0.30, 2.0),
    "Metal5":    (0.6,  0.30, 2.0),
    "TopMetal1": (None, None, 15.0),
}

LEAST_WIDTH = {"Metal1": "M1.a", "Metal2": "Mn.a", "Metal3": "Mn.a", "Metal4": "Mn.a",
               "Metal5": "Mn.a", "TopMetal1": "TM1.a"}


def line_width(layer, current_ma):
    """Least width of a line that carries a current within its density limit."""
    if current_ma < 0:
        raise ValueError(f"current_ma: {current_ma} is negative")
    least = rule(LEAST_WIDTH[layer])
    narrow, narrow_width, density = LINE_MAX_MA[layer]
    if narrow is not None and current_ma <= narrow + 1e-12:
        return least
    width = current_ma / density
    if narrow_width is not None:
        width = max(width, narrow_width + GRID)
    return max(least, snap_up(width))

# spacing that the wiring layer keeps between shapes of different nets
CONDUCTORS = {
    "GatPoly": ("Gat.b", None, None),
    "Metal1":  ("M1.b", "M1.e", 0.30),
    "Metal2":  ("Mn.b", "Mn.e", 0.39),
    "Metal3":  ("Mn.b", "Mn.e", 0.39),
    "Metal4":  ("Mn.b", "Mn.e", 0.39),
    "Metal5":  ("Mn.b", "Mn.e", 0.39),
    "TopMetal1": ("TM1.b", None, None),
}
