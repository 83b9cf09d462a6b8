# ============================================================================
# circuits/__init__.py : the rectifier's cells, by name
# ============================================================================

from mekal.circuits import rect_comparator

# name in a sweep file: (record class, generator module)
CIRCUITS = {
    "rect_comparator": (rect_comparator.RectComparator, rect_comparator),
}
