# ============================================================================
# caps_tv1b.toml : cap records whose TopVia1 cuts broke TV1.b
# ============================================================================
# Drawn from main at fa588bd, each of these legal records failed the kit's
# DRC deck with TopVia1 cuts one grid step under TV1.b apart.

[[cap_array]]
name   = "caps_14"
w      = 1.4
l      = 6.835
groups = [10, 4, 8, 12]

[[cap_array]]
name   = "caps_23"
w      = 8.045
l      = 13.405
groups = [14, 8, 6, 16]

[[cap_array]]
name   = "caps_26"
w      = 1.14
l      = 13.115
groups = [12]

[[cap_array]]
name   = "caps_28"
w      = 9.695
l      = 2.015
groups = [11, 2]
