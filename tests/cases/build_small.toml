# ============================================================================
# build_small.toml : two small records for the build test
# ============================================================================

[[diff_pair]]
name    = "case_pair_n"
type    = "n"
w       = 1.2
l       = 0.45
fingers = 2
rows    = 1

[[guard_ring]]
name    = "case_ring_sub"
kind    = "substrate"
inner_w = 0.6
inner_h = 0.6
