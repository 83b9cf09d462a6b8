# ============================================================================
# unknown_generator.toml : a record of a generator that does not exist
# ============================================================================

[[guard_ring]]
name    = "case_ring"
kind    = "substrate"
inner_w = 0.6
inner_h = 0.6

[[level_shifter]]
name    = "case_shifter"
w       = 1.2
