# ============================================================================
# signoff.toml : DRC and LVS of the random records in records.toml
# ============================================================================
# Kept out of signoff/, so CI's run of every signoff/*.toml leaves it out.
# The corners are those of signoff/primitives.limits.toml. No locked limits
# are included, and the cells have no benches.

kind = "analog"
kit  = "ihp-sg13g2"
name = "cases"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
res     = "typ"
cap     = "typ"

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 3.3
temp    = -40
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 3.3
temp    = 125
res     = "bcs"
cap     = "bcs"

# ----------------------------------------------------------------------------
# Cells: every record of records.toml that draws
# ----------------------------------------------------------------------------
# Refused by its record check, so left out:
#   switch_105  current_ma: 4.9433 mA puts 0.449 mA on a strip's Metal1, over
#               its 0.36 mA; the window's 109.04 um holds only 22 fingers of at
#               least 4.86 um, the least that holds the two Metal2 tracks of
#               the path current

[library]
cells = [
    "pair_21", "pair_25",
    "ring_16", "ring_20", "ring_21",
    "mirror_0", "mirror_10", "mirror_29",
    "caps_14", "caps_23", "caps_26", "caps_28",
    "switch_6", "switch_83", "switch_86", "switch_109",
]
layout    = "build/cases/gds/{cell}.gds"
schematic = "build/cases/spice/{cell}.spice"
