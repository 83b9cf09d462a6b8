# ============================================================================
# rect_latch.py : anti-oscillation latch, blanking timer and switch driver
# ============================================================================

from dataclasses import dataclass

from mekal import tech
from mekal.circuits import sizing
from mekal.netlist import render

PORTS = ["CMP", "VP", "ZCO", "ZC", "GATE", "VDD", "VSS"]

# device type of every sized device, by its field prefix
DEVICES = {
    "logic_n":        "n", "logic_p":        "p",
    "reference_n":    "n", "reference_p":    "p",
    "startup":        "n", "startup_sink":   "n",
    "startup_pull":   "p", "startup_cap":    "p",
    "detector":       "n", "detector_source": "p",
    "detector_n":     "n", "detector_p":     "p",
    "timer":          "n", "timer_source":   "p", "timer_switch": "p",
    "timer_reset":    "n",
    "timer_n":        "n", "timer_p":        "p",
    "driver_n":       "n", "driver_p":       "p",
}

# copies of a reference device take its L, so only their widths are given
COPIES = {
    "startup_sink":    "reference_n",
    "detector_source": "reference_p",
    "timer_source":    "reference_p",
}

# the first inverters after the detector and the timer take the logic's W
SLOW = {"detector_n": "logic_n", "detector_p": "logic_p",
        "timer_n": "logic_n", "timer_p": "logic_p"}

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class RectLatch:
    name: str

    # gates of the latch
    logic_n_w: float
    logic_n_l: float
    logic_p_w: float
    logic_p_l: float

    # reference: beta multiplier on an rhigh resistor
    reference_n_w: float
    reference_n_l: float
    reference_ratio: int
    reference_p_w: float
    reference_p_l: float
    resistor_w: float
    resistor_l: float

    # start-up of the reference
    startup_w: float
    startup_l: float
    startup_sink_w: float
    startup_pull_w: float
    startup_pull_l: float
    startup_cap_w: float
    startup_cap_l: float

    # VP-low detector and its first inverter
    detector_w: float
    detector_l: float
    detector_source_w: float
    detector_n_l: float
    detector_p_l: float

    # blanking timer: two matched sources, followers, resistor and capacitor
    timer_w: float
    timer_l: float
    timer_source_w: float
    timer_switch_w: float
    timer_switch_l: float
    timer_reset_w: float
    timer_reset_l: float
    timer_resistor_l: float
    timer_cap_w: float
    timer_cap_l: float
    timer_n_l: float
    timer_p_l: float

    # driver of the switch's gate
    driver_n_w: float
    driver_n_l: float
    driver_p_w: float
    driver_p_l: float
    kit: str = tech.KIT

    def __post_init__(self):
        sizing.check_values(self)
        sizing.check_devices(self, DEVICES)
        sizing.check_reference(self)
        if self.timer_resistor_l < self.resistor_w - 1e-9:
            raise tech.RuleError(f"timer_resistor_l: {self.timer_resistor_l} um is shorter "
                                 f"than the resistors' width")
        least = tech.rule("MIM.a")
        for name in ("timer_cap_w", "timer_cap_l"):
            if getattr(self, name) < least - 1e-9:
                raise tech.RuleError(f"{name}: {getattr(self, name)} um is under {least} um "
                                     f"(MIM.a)")

    def width(self, prefix):
        return getattr(self, f"{SLOW.get(prefix, prefix)}_w")

    def length(self, prefix):
        return getattr(self, f"{COPIES.get(prefix, prefix)}_l")

    @property
    def ports(self):
        return list(PORTS)

    def size(self, prefix, times=1):
        """w= and l= of a device, its width times a factor."""
        return sizing.size(self.width(prefix) * times, self.length(prefix))


# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------


def generate(record):
    """The layout is drawn with the channel's in a later release; no view yet."""
    return None


def netlist(record):
    return render("rect_latch", record)
