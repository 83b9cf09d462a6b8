# ============================================================================
# rectifier.toml : channel rows of the channel datasheet's test run
# ============================================================================

include = "tests/cases/channel_datasheet/limits.toml"
name    = "rectifier"

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

[[bench]]
name = "supply"
deck = "benches/rect_comparator/supply.sp"
cell = "rect_comparator"

[[bench]]
name = "quiescent"
deck = "benches/rect_channel/quiescent.sp"
cell = "rect_channel"

[[bench]]
name = "sequence"
deck = "benches/rect_channel/sequence.sp"
cell = "rect_channel"

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

[[spec]]
name    = "iq_low"
figure  = "supply.iq_low_ua"
unit    = "uA"
about   = "comparator supply current with OUT low"
cell    = "rect_comparator"
stretch = true
at      = {vdd = [1.2, 3.3]}

[[spec]]
name    = "quiescent_low_supply"
figure  = "quiescent.iq_ua"
unit    = "uA"
about   = "channel supply current at VRECT = 1.2 V, every state, against the 0.5 uA budget"
cell    = "rect_channel"
max     = 0.5
stretch = true
at      = {vdd = 1.2}

[[spec]]
name    = "switch_on_current"
figure  = "quiescent.vp_ua_on"
unit    = "uA"
about   = "current from VP into VRECT through the switch at VP = VRECT + 50 mV"
cell    = "rect_channel"
min     = 30
max     = 60
stretch = true
at      = {vdd = 3.3}

[[spec]]
name    = "switch_on_count"
figure  = "sequence.switch_on_count"
about   = "turn-ons of two channels through the sequence, 4 when correct"
cell    = "rect_channel"
min     = 4
max     = 4
stretch = true
at      = {vdd = [1.2, 3.3]}

[[spec]]
name    = "blanking"
figure  = "sequence.blank_us"
unit    = "us"
about   = "blanking time, from turn-on to the turn-off that a comparator fall within it waits for"
cell    = "rect_channel"
min     = 10
max     = 40
stretch = true
at      = {vdd = [1.2, 3.3]}

[[spec]]
name    = "turn_on"
figure  = "sequence.turn_on_us"
unit    = "us"
about   = "switch on after VP crosses VRECT at the element's rate"
cell    = "rect_channel"
stretch = true
at      = {vdd = [1.2, 3.3]}

[[spec]]
name    = "hold_off"
figure  = "sequence.vp_low_ua"
unit    = "uA"
about   = "current out of VP held at 0 V with the latch still on"
cell    = "rect_channel"
min     = -0.01
max     = 0.01
stretch = true
at      = {vdd = [1.2, 3.3]}
