# ============================================================================
# float_fingers.toml : a finger count written as a float
# ============================================================================

[[diff_pair]]
name    = "case_float_fingers"
type    = "n"
w       = 1.2
l       = 0.45
fingers = 4.0
