# ============================================================================
# unknown_parameter.toml : a pair record with a misspelt parameter
# ============================================================================

[[guard_ring]]
name    = "case_ring"
kind    = "substrate"
inner_w = 0.6
inner_h = 0.6

[[diff_pair]]
name    = "case_pair"
type    = "n"
w       = 1.2
l       = 0.45
finger  = 2
