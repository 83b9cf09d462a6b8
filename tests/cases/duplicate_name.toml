# ============================================================================
# duplicate_name.toml : two records under one name
# ============================================================================

[[guard_ring]]
name    = "case_twice"
kind    = "substrate"
inner_w = 0.6
inner_h = 0.6

[[guard_ring]]
name    = "case_twice"
kind    = "nwell"
inner_w = 0.5
inner_h = 0.5
