# ============================================================================
# circuits/__init__.py : the rectifier's cells, by name
# ============================================================================

from mekal.circuits import rect_channel, rect_comparator, rect_latch

# name in a sweep file: (record class, generator module)
CIRCUITS = {
    "rect_comparator": (rect_comparator.RectComparator, rect_comparator),
    "rect_latch":      (rect_latch.RectLatch, rect_latch),
    "rect_channel":    (rect_channel.RectChannel, rect_channel),
}
