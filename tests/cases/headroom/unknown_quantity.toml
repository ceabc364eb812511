# vth is measured but is not a drop
[[stack]]
name = "x"
node = "X"
floor = ["MN vth"]
ceiling = []

[[stack.devices]]
name = "MN"
cell = "MN"
pins = "X X VSS"
