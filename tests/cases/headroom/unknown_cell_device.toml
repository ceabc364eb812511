# MZ is not drawn in the CCII
[[stack]]
name = "x"
node = "X"
floor = ["MZ vdsat"]
ceiling = []

[[stack.devices]]
name = "MZ"
cell = "MZ"
pins = "X X VSS"
