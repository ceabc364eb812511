# MQ is not drawn in the CCII
[[stack]]
name = "x"
node = "X"
floor = ["MQ vdsat"]
ceiling = []

[[stack.devices]]
name = "MQ"
cell = "MQ"
pins = "X X VSS"
