# ============================================================================
# missing_grid_key.toml : a table without its finger width
# ============================================================================

vds_mv = [50, 150, 250]

point = [
    {type = "n", l = 1.0, corner = "tt", process = "tt", temp = 27, vdd = 1.2, ua_per_um = [4.0, 10.0, 14.0]},
]
