# ============================================================================
# float_dummies.toml : a dummy count written as a float
# ============================================================================

[[diff_pair]]
name    = "case_float_dummies"
type    = "n"
w       = 1.2
l       = 0.45
fingers = 2
dummies = 1.0
