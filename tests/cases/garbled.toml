# ============================================================================
# garbled.toml : a string left open on line 7
# ============================================================================

[[diff_pair]]
type    = "n"
name    = "case_open
w       = 1.2
l       = 0.45
fingers = 2
