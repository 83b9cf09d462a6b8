# ============================================================================
# rect_comparator.py : folded-cascode comparator of the rectifier channel
# ============================================================================

from dataclasses import dataclass

from mekal import tech
from mekal.circuits import sizing
from mekal.netlist import render
from mekal.primitives import current_mirror, diff_pair

PORTS = ["INP", "INN", "OUT", "VDD", "VSS"]

# device type of every sized device, by its field prefix
DEVICES = {
    "reference_n":   "n", "reference_p":   "p",
    "tail":          "n", "fold":          "p", "fold_cascode": "p",
    "pcas_sink":     "n", "pcas_diode":    "p",
    "ncas_source":   "p", "ncas_diode":    "n",
    "stage2":        "n", "stage2_source": "p",
    "clamp":         "n", "clamp_switch":  "n", "clamp_return": "p",
    "inverter_n":    "n", "inverter_p":    "p",
    "keep":          "p",
    "startup":       "n", "startup_sink":  "n",
    "startup_pull":  "p", "startup_cap":   "p",
}

# copies of a reference device take its L, so only their widths are given
COPIES = {
    "tail":          "reference_n", "pcas_sink":     "reference_n",
    "startup_sink":  "reference_n", "fold":          "reference_p",
    "ncas_source":   "reference_p", "keep":          "reference_p",
}

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class RectComparator:
    name: str

    # input pair and load mirror, drawn by the primitives
    pair_w: float
    pair_l: float
    pair_fingers: int
    load_w: float
    load_l: float
    load_fingers: int
    load_cas_w: float
    load_cas_l: float
    load_cas_fingers: int

    # reference: beta multiplier on an rhigh resistor
    reference_n_w: float
    reference_n_l: float
    reference_ratio: int
    reference_p_w: float
    reference_p_l: float
    resistor_w: float
    resistor_l: float

    # copies of the reference devices
    tail_w: float
    fold_w: float
    pcas_sink_w: float
    ncas_source_w: float
    startup_sink_w: float
    keep_w: float

    # cascodes and their bias diodes
    fold_cascode_w: float
    fold_cascode_l: float
    pcas_diode_w: float
    pcas_diode_l: float
    ncas_diode_w: float
    ncas_diode_l: float

    # second stage, its clamp and the output inverter
    stage2_w: float
    stage2_l: float
    stage2_source_w: float
    stage2_source_l: float
    clamp_w: float
    clamp_l: float
    clamp_switch_w: float
    clamp_switch_l: float
    clamp_return_w: float
    clamp_return_l: float
    inverter_n_w: float
    inverter_n_l: float
    inverter_p_w: float
    inverter_p_l: float

    # start-up
    startup_w: float
    startup_l: float
    startup_pull_w: float
    startup_pull_l: float
    startup_cap_w: float
    startup_cap_l: float
    kit: str = tech.KIT

    def __post_init__(self):
        sizing.check_values(self)
        sizing.check_devices(self, DEVICES)
        sizing.check_reference(self)
        self.pair
        self.load

    def width(self, prefix):
        return getattr(self, f"{prefix}_w")

    def length(self, prefix):
        return getattr(self, f"{COPIES.get(prefix, prefix)}_l")

    @property
    def ports(self):
        return list(PORTS)

    @property
    def pair(self):
        try:
            return diff_pair.DiffPair(name=f"{self.name}_pair", type="n", w=self.pair_w,
                                      l=self.pair_l, fingers=self.pair_fingers)
        except tech.RuleError as error:
            raise tech.RuleError(f"pair_{error}") from None

    @property
    def load(self):
        try:
            return current_mirror.CurrentMirror(
                name=f"{self.name}_load", type="n", w=self.load_w, l=self.load_l,
                fingers=self.load_fingers, ratio=1, cas_w=self.load_cas_w,
                cas_l=self.load_cas_l, cas_fingers=self.load_cas_fingers)
        except tech.RuleError as error:
            raise tech.RuleError(f"load_{error}") from None

    def size(self, prefix, times=1):
        """w= and l= of a device, its width times a factor."""
        return sizing.size(self.width(prefix) * times, self.length(prefix))


# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------


def generate(record):
    """The layout is drawn from the same record in a later release; no view yet."""
    return None


def netlist(record):
    pair = diff_pair.netlist(record.pair)
    load = current_mirror.netlist(record.load)
    return pair + load + render("rect_comparator", record, pair=record.pair,
                                load=record.load)
