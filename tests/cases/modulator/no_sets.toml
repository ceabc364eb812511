[chosen]
c1 = 0.25
c2 = 1
a1 = 8
a2 = 4
d = 4
