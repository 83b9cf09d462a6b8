# ============================================================================
# records.toml : random legal records that broke the kit deck or the drawing
# ============================================================================
# Drawn from each generator's whole legal range (seed 20261221) and built
# from main at fa588bd. The M2.c1 and TV1.b records failed the kit's DRC
# deck and the switch records stopped the drawing with a Metal2 short.
#
# The comment above each record says what the build must now do with it:
# draw it, or refuse it with a message that opens with the named parameter.
# tests/test_cases_random.py holds every record to its comment.

# expect: draws
[[diff_pair]]
name = "pair_21"
type = "p"
w = 1.285
l = 0.995
fingers = 6
rows = 2
dummies = 3
ring = true
ring_width = 1.15

# expect: draws
[[diff_pair]]
name = "pair_25"
type = "n"
w = 1.73
l = 2.435
fingers = 14
rows = 2
dummies = 3
ring = false
ring_width = 0.3

# expect: draws
[[guard_ring]]
name = "ring_16"
kind = "substrate"
inner_w = 56.1
inner_h = 7.865
width = 0.355
device = "n"
w = 1.28
l = 3.435
fingers = 11

# expect: draws
[[guard_ring]]
name = "ring_20"
kind = "substrate"
inner_w = 25.735
inner_h = 18.94
width = 0.705
device = "p"
w = 2.535
l = 4.245
fingers = 2

# expect: draws
[[guard_ring]]
name = "ring_21"
kind = "substrate"
inner_w = 46.23
inner_h = 13.655
width = 0.3
device = "p"
w = 0.7
l = 3.755
fingers = 4

# expect: draws
[[current_mirror]]
name = "mirror_0"
type = "p"
w = 1.11
l = 6.0
fingers = 1
ratio = 5
cas_w = 4.89
cas_l = 1.855
cas_fingers = 0
pattern = "interdigitated"
ring = false
ring_width = 0.46

# expect: draws
[[current_mirror]]
name = "mirror_10"
type = "p"
w = 4.54
l = 1.23
fingers = 3
ratio = 4
cas_w = 1.465
cas_l = 2.055
cas_fingers = 0
pattern = "interdigitated"
ring = true
ring_width = 0.3

# expect: draws
[[current_mirror]]
name = "mirror_29"
type = "n"
w = 1.11
l = 3.245
fingers = 2
ratio = 2
cas_w = 0.7
cas_l = 3.36
cas_fingers = 0
pattern = "centroid"
ring = false
ring_width = 0.3

# expect: draws
[[cap_array]]
name = "caps_14"
w = 1.4
l = 6.835
groups = [10, 4, 8, 12]

# expect: draws
[[cap_array]]
name = "caps_23"
w = 8.045
l = 13.405
groups = [14, 8, 6, 16]

# expect: draws
[[cap_array]]
name = "caps_26"
w = 1.14
l = 13.115
groups = [12]

# expect: draws
[[cap_array]]
name = "caps_28"
w = 9.695
l = 2.015
groups = [11, 2]

# expect: draws
[[switch]]
name = "switch_6"
type = "n"
current_ma = {"1.2" = 0.6697, "3.3" = 1.007}
drop_min_mv = 32
drop_max_mv = 335
l = 0.6
ring = true
ring_width = 0.715

# expect: draws
[[switch]]
name = "switch_83"
type = "p"
current_ma = 1.221
drop_min_mv = 14
drop_max_mv = 261
l = 0.5
ring = true
ring_width = 2.0

# expect: draws
[[switch]]
name = "switch_86"
type = "p"
current_ma = {"1.2" = 0.3294, "3.3" = 0.7875}
drop_min_mv = 73
drop_max_mv = 181
l = 0.8
ring = true
ring_width = 0.995

# expect: refused, current_ma
[[switch]]
name = "switch_105"
type = "n"
current_ma = {"1.2" = 2.5399, "3.3" = 4.9433}
drop_min_mv = 54
drop_max_mv = 221
l = 0.6
ring = false
ring_width = 0.445

# expect: draws
[[switch]]
name = "switch_109"
type = "p"
current_ma = {"1.2" = 2.3801, "3.3" = 5.6692}
drop_min_mv = 48
drop_max_mv = 143
l = 1.0
ring = true
ring_width = 0.58
