# ============================================================================
# hand.toml : hand-made table of current per width for sizing
# ============================================================================

vds_mv   = [50, 150, 250]
finger_w = 5.0

# weakest at 250 mV is ff_hot 1.2 V, at 50 mV ss_cold 1.2 V
# strongest at 50 mV is ss_cold 3.3 V, at 250 mV ff_hot 3.3 V
point = [
    {type = "n", l = 1.0, corner = "tt",      process = "tt", temp = 27,  vdd = 1.2, ua_per_um = [4.0,  10.0, 14.0]},
    {type = "n", l = 1.0, corner = "tt",      process = "tt", temp = 27,  vdd = 3.3, ua_per_um = [20.0, 50.0, 70.0]},
    {type = "n", l = 1.0, corner = "ss_cold", process = "ss", temp = -40, vdd = 1.2, ua_per_um = [3.0,  8.0,  12.0]},
    {type = "n", l = 1.0, corner = "ss_cold", process = "ss", temp = -40, vdd = 3.3, ua_per_um = [26.0, 52.0, 62.0]},
    {type = "n", l = 1.0, corner = "ff_hot",  process = "ff", temp = 125, vdd = 1.2, ua_per_um = [3.5,  7.0,  10.0]},
    {type = "n", l = 1.0, corner = "ff_hot",  process = "ff", temp = 125, vdd = 3.3, ua_per_um = [24.0, 45.0, 72.0]},
    {type = "p", l = 0.4, corner = "tt",      process = "tt", temp = 27,  vdd = 1.2, ua_per_um = [2.0,  5.0,  7.0]},
    {type = "p", l = 0.4, corner = "tt",      process = "tt", temp = 27,  vdd = 3.3, ua_per_um = [10.0, 25.0, 35.0]},
    {type = "p", l = 0.4, corner = "ss_cold", process = "ss", temp = -40, vdd = 1.2, ua_per_um = [1.5,  4.0,  6.0]},
    {type = "p", l = 0.4, corner = "ss_cold", process = "ss", temp = -40, vdd = 3.3, ua_per_um = [13.0, 26.0, 31.0]},
    {type = "p", l = 0.4, corner = "ff_hot",  process = "ff", temp = 125, vdd = 1.2, ua_per_um = [1.75, 3.5,  5.0]},
    {type = "p", l = 0.4, corner = "ff_hot",  process = "ff", temp = 125, vdd = 3.3, ua_per_um = [12.0, 22.5, 36.0]},
]
