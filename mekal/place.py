# ============================================================================
# place.py : common-centroid and interdigitated finger orders
# ============================================================================
# A pattern is a list of sides, one letter a finger (A or B). Fingers share
# their diffusion, so a strip between two sides must be the common source,
# and every run of one side that has a source strip on both ends is even.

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
    """Mean finger position of one side, in finger pitches from the row's middle."""
    places = [index for index, name in enumerate(pattern) if name == side]
    return sum(places) / len(places) - (len(pattern) - 1) / 2
