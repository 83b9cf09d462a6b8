# ============================================================================
# rule_broken.toml : one record under the least L, between two good
# ============================================================================

[[diff_pair]]
name    = "case_good_before"
type    = "n"
w       = 1.2
l       = 0.45
fingers = 2

[[diff_pair]]
name    = "case_short_l"
type    = "n"
w       = 1.2
l       = 0.445
fingers = 2

[[diff_pair]]
name    = "case_good_after"
type    = "n"
w       = 1.2
l       = 0.45
fingers = 2
