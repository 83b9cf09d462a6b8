# ============================================================================
# vds_not_increasing.toml : a vds grid out of order
# ============================================================================

vds_mv   = [50, 250, 150]
finger_w = 5.0

point = [
    {type = "n", l = 1.0, corner = "tt", process = "tt", temp = 27, vdd = 1.2, ua_per_um = [4.0, 10.0, 14.0]},
]
