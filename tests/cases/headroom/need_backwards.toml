[[stack]]
name = "x"
node = "X"
need = [0.76, 0.44]
floor = ["MN vdsat"]
ceiling = []

[[stack.devices]]
name = "MN"
cell = "MN"
pins = "X X VSS"
