[chosen]
c1 = 0.25
c2 = 1
a1 = 8
a2 = 4
d = 4

[[set]]
c1 = 0.25
c2 = 1
a1 = 8
a2 = 4
d = 4
thesis_swing_pct = [24.9, "wide", 39.9, 39.9]
