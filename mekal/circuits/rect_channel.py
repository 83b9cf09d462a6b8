# ============================================================================
# rect_channel.py : comparator, latch and path-sized switch of one channel
# ============================================================================

from dataclasses import dataclass, field

from mekal import tech
from mekal.circuits import rect_comparator, rect_latch
from mekal.netlist import render
from mekal.primitives import switch

PORTS = ["VP", "VRECT", "ZC", "ZCO", "VSS"]

# fields that name an earlier record of the same sweep file, and its kind
REFERENCES = {"comparator": "rect_comparator", "latch": "rect_latch"}

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class RectChannel:
    name: str
    comparator: object
    latch: object

    # hv PMOS switch from VP to VRECT, sized for the element's peak current
    switch_current_ma: object
    switch_drop_min_mv: float
    switch_drop_max_mv: float
    switch_l: float
    kit: str = tech.KIT
    switch: object = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        tech.check_kit(self.kit)
        for name, kind in (("comparator", rect_comparator.RectComparator),
                           ("latch", rect_latch.RectLatch)):
            if not isinstance(getattr(self, name), kind):
                raise tech.RuleError(f"{name}: {getattr(self, name)!r} is not a "
                                     f"{REFERENCES[name]} record")
        try:
            made = switch.Switch(name=f"{self.name}_switch", type="p",
                                 current_ma=self.switch_current_ma,
                                 drop_min_mv=self.switch_drop_min_mv,
                                 drop_max_mv=self.switch_drop_max_mv, l=self.switch_l)
        except tech.RuleError as error:
            raise tech.RuleError(f"switch_{error}") from None
        object.__setattr__(self, "switch", made)

    @property
    def ports(self):
        return list(PORTS)


# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------


def generate(record):
    """The layout is drawn from the same records in a later release; no view yet."""
    return None


def netlist(record):
    return (rect_comparator.netlist(record.comparator) + rect_latch.netlist(record.latch)
            + switch.netlist(record.switch) + render("rect_channel", record))
