# ============================================================================
# not_increasing.toml : a current that falls from 150 mV to 250 mV
# ============================================================================

vds_mv   = [50, 150, 250]
finger_w = 5.0

point = [
    {type = "n", l = 1.0, corner = "tt", process = "tt", temp = 27, vdd = 1.2, ua_per_um = [4.0, 10.0, 9.5]},
]
