[[stack]]
name = "x"
floor = ["MN vdsat"]
ceiling = []

[[stack.devices]]
name = "MN"
cell = "MN"
pins = "X X VSS"
