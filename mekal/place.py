# ============================================================================
# place.py : common-centroid and interdigitated finger orders
# ============================================================================
# A pattern is a list of sides, one letter a finger (A or B). Fingers share
# their diffusion, so a strip between two sides must be the common source,
# and every run of one side that has a source strip on both ends is even.

import math
from fractions import Fraction

from mekal import tech


def strip_nets(pattern, drains, source):
    """Nets of the diffusion strips under a pattern.

    drains maps each side to its drain net. The sources are fixed by the
    side changes and the drains fill the strips between them.
    """
    count = len(pattern)
    first_source = 0
    for index in range(1, count):
        if pattern[index] != pattern[index - 1]:
            first_source = index % 2
            break
    strips = []
    for index in range(count + 1):
        if index % 2 == first_source:
            strips.append(source)
        else:
            if 0 < index < count and pattern[index - 1] != pattern[index]:
                raise ValueError(f"pattern {''.join(pattern)} has a drain between two sides")
            finger = pattern[index] if index < count else pattern[index - 1]
            strips.append(drains[finger])
    return strips


def spread(first, second, count_first, count_second):
    """count_first items of first spread evenly among count_second of second."""
    total = count_first + count_second
    if count_first == 0:
        return [second] * count_second
    places = {int((index + 0.5) * total / count_first) for index in range(count_first)}
    return [first if index in places else second for index in range(total)]


def centroid(count_a, count_b):
    """A palindrome of count_a A and count_b B fingers, A toward the middle.

    Both counts must be even. One half is built from its outer end to the
    middle: an odd A goes next to the middle, an odd B at the outer end, and
    the rest in pairs, so every run between two source strips stays even.
    """
    for name, count in (("A", count_a), ("B", count_b)):
        if count < 2 or count % 2:
            raise tech.RuleError(
                f"{name} has {count} fingers; a common centroid needs an even count of "
                f"at least 2 for each device")
    half_a, half_b = count_a // 2, count_b // 2
    pairs = spread("AA", "BB", half_a // 2, half_b // 2)
    half = (["B"] if half_b % 2 else []) + [side for pair in pairs for side in pair] + \
           (["A"] if half_a % 2 else [])
    return half + half[::-1]


def interdigitated(count_a, count_b):
    """A row of count_a A and count_b B fingers, spread but not symmetric.

    An odd A goes to the left end and an odd B to the right end; the rest
    are pairs spread evenly.
    """
    for name, count in (("A", count_a), ("B", count_b)):
        if count < 1:
            raise tech.RuleError(f"{name} has {count} fingers; each device needs one or more")
    pairs = spread("AA", "BB", count_a // 2, count_b // 2)
    return (["A"] if count_a % 2 else []) + [side for pair in pairs for side in pair] + \
           (["B"] if count_b % 2 else [])


def centre_of(pattern, side):
    """Mean finger position of one side, in finger pitches from the row's middle, exactly."""
    places = [index for index, name in enumerate(pattern) if name == side]
    return Fraction(sum(places), len(places)) - Fraction(len(pattern) - 1, 2)


# ----------------------------------------------------------------------------
# Unit arrays
# ----------------------------------------------------------------------------


def grid_shape(total):
    """Rows and columns of the squarest grid of exactly total units, rows <= columns."""
    rows = int(total ** 0.5)
    while total % rows:
        rows -= 1
    return rows, total // rows


def centroid_grid(counts, rows, columns):
    """Group index of every unit of a grid, each group's centroid on the centre.

    Units are taken in pairs that mirror each other through the centre,
    nearest the centre first. Each pair goes to the group with the best
    score: twice its share of pairs still to place, less the units of that
    group already beside the pair, so that equal groups come out as a
    checkerboard. An odd group takes the centre unit, which only a grid of
    odd rows and odd columns has.
    """
    if sum(counts) != rows * columns:
        raise tech.RuleError(f"groups: {sum(counts)} units don't fill {rows} x {columns}")
    odd = [group for group, count in enumerate(counts) if count % 2]
    has_centre = rows % 2 == 1 and columns % 2 == 1
    if len(odd) > 1 or (len(odd) == 1) != has_centre:
        raise tech.RuleError(
            f"groups: {', '.join(str(count) for count in counts)} can't be placed on a "
            f"common centroid; at most one group may have an odd count")
    grid = [[None] * columns for _ in range(rows)]
    if odd:
        grid[rows // 2][columns // 2] = odd[0]

    # pairs through the centre, in rings, each ring by angle
    centre_r, centre_c = (rows - 1) / 2, (columns - 1) / 2
    pairs = []
    for r in range(rows):
        for c in range(columns):
            mirror = (rows - 1 - r, columns - 1 - c)
            if (r, c) < mirror:
                dr, dc = r - centre_r, c - centre_c
                pairs.append((dr * dr + dc * dc, math.atan2(dr, dc), (r, c), mirror))
    pairs.sort()

    def beside(cell, group):
        r, c = cell
        near = ((r + 1, c), (r - 1, c), (r, c + 1), (r, c - 1))
        return sum(1 for a, b in near
                   if 0 <= a < rows and 0 <= b < columns and grid[a][b] == group)

    wanted = [count // 2 for count in counts]
    placed = [0] * len(counts)
    for _, _, first, second in pairs:
        open_groups = [g for g in range(len(counts)) if placed[g] < wanted[g]]
        group = max(open_groups,
                    key=lambda g: (2 * (wanted[g] - placed[g]) / wanted[g]
                                   - beside(first, g) - beside(second, g), -g))
        placed[group] += 1
        grid[first[0]][first[1]] = group
        grid[second[0]][second[1]] = group
    return grid
