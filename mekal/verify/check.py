# ============================================================================
# check.py : the pair, cap, mirror and ring checks of one written cell
# ============================================================================

import os

from mekal.verify.enclosure import check_enclosure
from mekal.verify.mirror import check_mirror
from mekal.verify.nets import CheckError
from mekal.verify.ring import read_cell
from mekal.verify.symmetry import check_caps, check_pair

# a GDS stream opens with a HEADER record of six bytes
GDS_HEADER = b"\x00\x06\x00\x02"

CHECKS = {
    "pair":   check_pair,
    "caps":   check_caps,
    "mirror": check_mirror,
    "ring":   check_enclosure,
}

# flags of each generator's records; a record with ring = true adds --ring
KIND_CHECKS = {
    "diff_pair":      ["pair"],
    "cap_array":      ["caps"],
    "current_mirror": ["mirror"],
    "guard_ring":     ["ring"],
}

# record fields whose value follows a check's flag
FLAG_VALUES = {
    "mirror": "pattern",
}


def read(gds_path, cell_name):
    """The named cell of a GDS file, flattened; anything else raises CheckError."""
    if os.path.isfile(gds_path):
        with open(gds_path, "rb") as stream:
            head = stream.read(len(GDS_HEADER))
        if head != GDS_HEADER:
            raise CheckError(f"{gds_path}: not a GDS file (it does not open with a "
                             f"GDS HEADER record)")
    return read_cell(gds_path, cell_name)


def check_cell(gds_path, cell_name, wanted, pattern="centroid"):
    """Failures and measurements of the named checks of one cell.

    pattern is the mirror's finger order, which the GDS does not record.
    """
    if not wanted:
        raise CheckError("no check asked for")
    layout, cell = read(gds_path, cell_name)
    failures = []
    notes = []
    for name in CHECKS:
        if name in wanted:
            options = {"pattern": pattern} if name == "mirror" else {}
            found, measured = CHECKS[name](layout, cell, **options)
            failures += found
            notes += measured
    return failures, notes


def checks_of(kind, record):
    """Check names that a sweep record must pass."""
    names = list(KIND_CHECKS.get(kind, []))
    if getattr(record, "ring", False) is True and "ring" not in names:
        names.append("ring")
    return names


def flags_of(kind, record):
    """mekal check flags of a sweep record, e.g. --mirror interdigitated."""
    flags = []
    for name in checks_of(kind, record):
        flags.append(f"--{name}")
        if name in FLAG_VALUES:
            flags.append(str(getattr(record, FLAG_VALUES[name])))
    return flags
