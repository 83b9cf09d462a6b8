# ============================================================================
# ron.py : switch width and drop from current per width
# ============================================================================

import math
import os
import tomllib
from bisect import bisect_right
from dataclasses import dataclass

TABLE         = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                             "data", "ron_w.toml")
TYPES         = ("n", "p")
POINT_KEYS    = ("type", "l", "corner", "process", "temp", "vdd", "ua_per_um")
L_TOLERANCE   = 0.001
VDD_TOLERANCE = 0.001


class TableError(ValueError):
    """A table of current per width that is missing, garbled or lacks a point."""


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Point:
    type: str
    l: float
    corner: str
    process: str
    temp: float
    vdd: float
    ua_per_um: tuple

    def label(self):
        return f"{self.type} l={self.l:g} at {self.corner} and vdd {self.vdd:g} V"


@dataclass(frozen=True)
class Table:
    path: str
    vds_mv: tuple
    finger_w: float
    points: tuple

    def lengths(self, type):
        self.check_type(type)
        return tuple(sorted({point.l for point in self.points if point.type == type}))

    def conditions(self, type, l):
        """Points of one device, one for each corner and supply."""
        length = self.match_length(type, l)
        return tuple(point for point in self.points
                     if point.type == type and point.l == length)

    def point(self, type, l, corner, vdd):
        chosen = self.conditions(type, l)
        corners = sorted({point.corner for point in chosen})
        if corner not in corners:
            raise TableError(f"{self.path}: corner '{corner}' is not in the table "
                             f"({', '.join(corners)})")
        supplies = sorted({point.vdd for point in chosen if point.corner == corner})
        for point in chosen:
            if point.corner == corner and abs(point.vdd - vdd) <= VDD_TOLERANCE:
                return point
        raise TableError(f"{self.path}: vdd {vdd:g} V is not in the table "
                         f"({', '.join(f'{value:g}' for value in supplies)} V)")

    def current_per_um(self, type, l, corner, vdd, vds_mv):
        """Drain current in uA per um of width at a drop in mV."""
        self.check_vds("vds_mv", vds_mv)
        return interpolate(self.vds_mv, self.point(type, l, corner, vdd).ua_per_um, vds_mv)

    def vds_at(self, point, ua_per_um):
        """Drop in mV at which a point carries the given current per um."""
        currents = point.ua_per_um
        if not currents[0] <= ua_per_um <= currents[-1]:
            raise TableError(f"{self.path}: {ua_per_um:.4g} uA/um lies outside the "
                             f"{currents[0]:.4g} to {currents[-1]:.4g} uA/um of "
                             f"{point.label()}, so its drop is off the vds grid")
        return interpolate(currents, self.vds_mv, ua_per_um)

    # checks of the arguments

    def check_type(self, type):
        if type not in TYPES:
            raise TableError(f"{self.path}: type '{type}' is not in the table "
                             f"({', '.join(TYPES)})")

    def match_length(self, type, l):
        lengths = self.lengths(type)
        for length in lengths:
            if abs(length - l) <= L_TOLERANCE + 1e-9:
                return length
        raise TableError(f"{self.path}: l = {l:g} um of type {type} is not in the table "
                         f"({', '.join(f'{value:g}' for value in lengths)} um)")

    def check_vds(self, name, vds_mv):
        if not self.vds_mv[0] <= vds_mv <= self.vds_mv[-1]:
            raise TableError(f"{self.path}: {name} = {vds_mv:g} mV lies outside the table's "
                             f"vds grid ({self.vds_mv[0]:g} to {self.vds_mv[-1]:g} mV)")


def interpolate(abscissae, ordinates, x):
    """Linear interpolation on increasing abscissae, x within their range."""
    index = min(max(bisect_right(abscissae, x), 1), len(abscissae) - 1)
    x0, x1 = abscissae[index - 1], abscissae[index]
    y0, y1 = ordinates[index - 1], ordinates[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) \
        and math.isfinite(value)


def increasing(values):
    return all(before < after for before, after in zip(values, values[1:]))


def load(path=None):
    """Table of current per width, every point checked."""
    path = TABLE if path is None else os.fspath(path)
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except OSError as error:
        raise TableError(f"{path}: can't read the table ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: not a TOML table ({error})") from None
    except UnicodeDecodeError as error:
        raise TableError(f"{path}: not a TOML table ({error})") from None

    # grid
    for key in ("vds_mv", "finger_w", "point"):
        if key not in data:
            raise TableError(f"{path}: the key '{key}' is missing")
    grid = data["vds_mv"]
    if not isinstance(grid, list) or len(grid) < 2 or not all(map(is_number, grid)):
        raise TableError(f"{path}: vds_mv must be a list of two numbers or more")
    if not increasing(grid):
        raise TableError(f"{path}: vds_mv is not increasing")
    if not is_number(data["finger_w"]) or data["finger_w"] <= 0:
        raise TableError(f"{path}: finger_w must be a number above 0")
    entries = data["point"]
    if not isinstance(entries, list) or not entries:
        raise TableError(f"{path}: the points must be written as [[point]] tables")

    # points
    points = []
    for number, entry in enumerate(entries, 1):
        points.append(read_point(path, number, entry, len(grid)))
    check_points(path, points)
    return Table(path, tuple(float(value) for value in grid), float(data["finger_w"]),
                 tuple(points))


def read_point(path, number, entry, length):
    where = f"{path}: point {number}"
    if not isinstance(entry, dict):
        raise TableError(f"{where} is not a table")
    for key in POINT_KEYS:
        if key not in entry:
            raise TableError(f"{where}: the key '{key}' is missing")
    if entry["type"] not in TYPES:
        raise TableError(f"{where}: type '{entry['type']}' is not {' or '.join(TYPES)}")
    for key in ("corner", "process"):
        if not isinstance(entry[key], str) or not entry[key]:
            raise TableError(f"{where}: {key} must be a name")
    for key in ("l", "vdd", "temp"):
        if not is_number(entry[key]):
            raise TableError(f"{where}: {key} must be a number")
    for key in ("l", "vdd"):
        if entry[key] <= 0:
            raise TableError(f"{where}: {key} must be above 0")

    point = Point(entry["type"], float(entry["l"]), entry["corner"], entry["process"],
                  float(entry["temp"]), float(entry["vdd"]), ())
    currents = entry["ua_per_um"]
    if not isinstance(currents, list) or not all(map(is_number, currents)):
        raise TableError(f"{where} ({point.label()}): ua_per_um must be a list of numbers")
    if len(currents) != length:
        raise TableError(f"{where} ({point.label()}): ua_per_um has {len(currents)} values "
                         f"against {length} in vds_mv")
    if min(currents) <= 0:
        raise TableError(f"{where} ({point.label()}): ua_per_um holds a value not above 0")
    if not increasing(currents):
        raise TableError(f"{where} ({point.label()}): ua_per_um is not increasing")
    return Point(point.type, point.l, point.corner, point.process, point.temp, point.vdd,
                 tuple(float(value) for value in currents))


def check_points(path, points):
    """Each device has exactly one point at each corner and supply of the table."""
    conditions = []
    for point in points:
        if not any(corner == point.corner and abs(vdd - point.vdd) <= VDD_TOLERANCE
                   for corner, vdd in conditions):
            conditions.append((point.corner, point.vdd))
    devices = []
    for point in points:
        if not any(kind == point.type and abs(length - point.l) <= L_TOLERANCE
                   for kind, length in devices):
            devices.append((point.type, point.l))

    for kind, length in devices:
        for corner, vdd in conditions:
            found = [point for point in points
                     if point.type == kind and abs(point.l - length) <= L_TOLERANCE
                     and point.corner == corner and abs(point.vdd - vdd) <= VDD_TOLERANCE]
            where = f"{kind} l={length:g} at {corner} and vdd {vdd:g} V"
            if not found:
                raise TableError(f"{path}: no point for {where}")
            if len(found) > 1:
                raise TableError(f"{path}: {len(found)} points for {where}")
            if found[0].l != length:
                raise TableError(f"{path}: {where} has l = {found[0].l:g} um, within "
                                 f"{L_TOLERANCE * 1000:g} nm of another point's")


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Bounds:
    least_um: float
    most_um: float
    weakest: tuple
    strongest: tuple


def check_current(current_ma):
    if not is_number(current_ma) or current_ma <= 0:
        raise ValueError(f"current_ma = {current_ma} must be a number above 0")


def current_at(current_ma, vdd):
    """Path current at a supply: one number for every supply, or one per supply."""
    if not isinstance(current_ma, dict):
        check_current(current_ma)
        return current_ma
    for supply, value in current_ma.items():
        if abs(supply - vdd) <= VDD_TOLERANCE:
            check_current(value)
            return value
    raise ValueError(f"current_ma gives no current at vdd {vdd:g} V "
                     f"(it has {', '.join(f'{supply:g}' for supply in sorted(current_ma))} V)")


def width_bounds(table, type, l, current_ma, drop_min_mv, drop_max_mv):
    """Widths in um that keep the drop within the window at every point.

    current_ma is one path current, or a mapping of supply to path current.
    least_um holds the drop under drop_max_mv at the point that needs the
    widest switch and most_um holds it above drop_min_mv at the point that
    needs the narrowest; weakest and strongest name those (corner, vdd) points.
    """
    for name, value in (("drop_min_mv", drop_min_mv), ("drop_max_mv", drop_max_mv)):
        if not is_number(value):
            raise ValueError(f"{name} = {value} must be a number")
        table.check_vds(name, value)
    if drop_min_mv >= drop_max_mv:
        raise ValueError(f"drop_min_mv = {drop_min_mv:g} mV must be under "
                         f"drop_max_mv = {drop_max_mv:g} mV")

    chosen = table.conditions(type, l)
    grid = table.vds_mv

    def needed(point, drop):
        return current_at(current_ma, point.vdd) * 1000 / \
            interpolate(grid, point.ua_per_um, drop)

    weakest = max(chosen, key=lambda point: needed(point, drop_max_mv))
    strongest = min(chosen, key=lambda point: needed(point, drop_min_mv))
    return Bounds(
        least_um  = needed(weakest, drop_max_mv),
        most_um   = needed(strongest, drop_min_mv),
        weakest   = (weakest.corner, weakest.vdd),
        strongest = (strongest.corner, strongest.vdd),
    )


def drop_mv(table, type, l, corner, vdd, width_um, current_ma):
    """Drop in mV of a switch of the given total width carrying the current."""
    current_ma = current_at(current_ma, vdd)
    if not is_number(width_um) or width_um <= 0:
        raise ValueError(f"width_um = {width_um} must be a number above 0")
    point = table.point(type, l, corner, vdd)
    return table.vds_at(point, current_ma * 1000 / width_um)
