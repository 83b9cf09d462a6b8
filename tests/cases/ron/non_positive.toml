# ============================================================================
# non_positive.toml : a current of zero at the first step
# ============================================================================

vds_mv   = [50, 150, 250]
finger_w = 5.0

point = [
    {type = "n", l = 1.0, corner = "tt", process = "tt", temp = 27, vdd = 1.2, ua_per_um = [0.0, 10.0, 14.0]},
]
