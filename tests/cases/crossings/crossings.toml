# ============================================================================
# crossings.toml : two corners of the crossings report's test run
# ============================================================================

name = "crossings"
kind = "analog"
kit  = "ihp-sg13g2"

[library]
cells     = ["rect_comparator"]
layout    = ""
schematic = "build/spice/{cell}.spice"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
res     = "typ"
cap     = "typ"

[[corner]]
name    = "sf_cold_wcs"
process = "sf"
vdd     = 3.3
temp    = -40
res     = "wcs"
cap     = "wcs"

[[bench]]
name = "offset"
deck = "benches/rect_comparator/offset.sp"
cell = "rect_comparator"

[[bench]]
name = "delay"
deck = "benches/rect_comparator/delay.sp"
cell = "rect_comparator"

[[bench]]
name = "supply"
deck = "benches/rect_comparator/supply.sp"
cell = "rect_comparator"

[[spec]]
name   = "delay"
figure = "delay.delay_us"
unit   = "us"
cell   = "rect_comparator"
max    = 1.0
at     = {vdd = [1.2, 3.3]}

[[spec]]
name   = "offset_systematic"
figure = "offset.vos_mv"
unit   = "mV"
cell   = "rect_comparator"
min    = -1.5
max    = 1.5
at     = {vdd = [1.2, 3.3]}

[[spec]]
name    = "iq_low"
figure  = "supply.iq_low_ua"
unit    = "uA"
cell    = "rect_comparator"
stretch = true
at      = {vdd = [1.2, 3.3]}

[[spec]]
name    = "iq_high"
figure  = "supply.iq_high_ua"
unit    = "uA"
cell    = "rect_comparator"
stretch = true
at      = {vdd = [1.2, 3.3]}
