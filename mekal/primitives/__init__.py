# ============================================================================
# primitives/__init__.py : the generators of release 0.1, by name
# ============================================================================

from mekal.primitives import cap_array, current_mirror, diff_pair, guard_ring, switch

# name in a sweep file: (record class, generator module)
GENERATORS = {
    "diff_pair":      (diff_pair.DiffPair, diff_pair),
    "guard_ring":     (guard_ring.GuardRing, guard_ring),
    "current_mirror": (current_mirror.CurrentMirror, current_mirror),
    "switch":         (switch.Switch, switch),
    "cap_array":      (cap_array.CapArray, cap_array),
}
