# ============================================================================
# empty.toml : a sweep file that holds no record
# ============================================================================
