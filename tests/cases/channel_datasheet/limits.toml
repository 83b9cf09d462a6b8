# ============================================================================
# limits.toml : corners and locked rows of the channel datasheet's test run
# ============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 3.3
temp    = -40

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 3.3
temp    = 125

# ----------------------------------------------------------------------------
# Locked rows
# ----------------------------------------------------------------------------

[[spec]]
name   = "delay"
figure = "delay.delay_us"
unit   = "us"
about  = "comparator delay at 10 mV overdrive, both edges"
cell   = "rect_comparator"
max    = 1.0
at     = {vdd = [1.2, 3.3]}

[[spec]]
name   = "quiescent"
figure = "quiescent.iq_ua"
unit   = "uA"
about  = "channel supply current at VRECT = 3.3 V, both comparator states"
cell   = "rect_channel"
max    = 3.0
at     = {vdd = 3.3}
