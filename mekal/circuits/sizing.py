# ============================================================================
# sizing.py : record checks and device sizes shared by the circuits
# ============================================================================

from dataclasses import fields

from mekal import tech
from mekal.devices import mos

# ----------------------------------------------------------------------------
# Record checks
# ----------------------------------------------------------------------------


def check_values(record):
    """Every field but the name and the kit is a count or a length."""
    tech.check_kit(record.kit)
    for field in fields(record):
        if field.name in ("name", "kit") or not field.init:
            continue
        value = getattr(record, field.name)
        if field.type is int:
            tech.check_count(field.name, value)
        else:
            tech.check_length(field.name, value)


def check_devices(record, devices):
    """W and L of every device, by its field prefix, against the kit's least."""
    for prefix, kind in devices.items():
        model = tech.MOS_MODELS[kind]
        w = record.width(prefix)
        l = record.length(prefix)
        least_w = tech.DEVICE_MIN_W[model]
        if w < least_w - 1e-9:
            raise tech.RuleError(f"{prefix}_w: {w} um is under {least_w} um, the least W "
                                 f"of {model}")
        least_l = mos.least_l(model)
        if l < least_l - 1e-9:
            raise tech.RuleError(f"{prefix}_l: {l} um is under {least_l} um, the least L "
                                 f"of {model} ({tech.DEVICE_MIN_L_RULE[model]})")


def check_reference(record):
    """The beta multiplier's ratio and its rhigh resistor."""
    if record.reference_ratio < 2:
        raise tech.RuleError(f"reference_ratio: {record.reference_ratio}; the reference "
                             f"needs a ratio of 2 or more to have a current")
    if record.resistor_w < tech.rule("Rhi.a") - 1e-9:
        raise tech.RuleError(f"resistor_w: {record.resistor_w} um is under "
                             f"{tech.rule('Rhi.a')} um (Rhi.a)")
    if record.resistor_l < record.resistor_w - 1e-9:
        raise tech.RuleError(f"resistor_l: {record.resistor_l} um is shorter than its width")


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------


def number(value):
    return f"{tech.snap(value):.3f}".rstrip("0").rstrip(".")


def size(w, l):
    """w= and l= of a device."""
    return f"w={number(tech.snap(w))}u l={number(l)}u"
