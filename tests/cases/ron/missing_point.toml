# ============================================================================
# missing_point.toml : a device without its point at one supply
# ============================================================================

vds_mv   = [50, 150, 250]
finger_w = 5.0

point = [
    {type = "n", l = 1.0, corner = "tt", process = "tt", temp = 27, vdd = 1.2, ua_per_um = [4.0, 10.0, 14.0]},
    {type = "n", l = 1.0, corner = "tt", process = "tt", temp = 27, vdd = 3.3, ua_per_um = [20.0, 50.0, 70.0]},
    {type = "n", l = 0.5, corner = "tt", process = "tt", temp = 27, vdd = 1.2, ua_per_um = [5.0, 12.0, 17.0]},
]
