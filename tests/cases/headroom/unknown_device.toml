# the floor names MQ, which is not in the stack
[[stack]]
name = "x"
node = "X"
need = [0.44, 0.76]
sources = [["GA", "X", 20e-6], ["X", "GN", 20e-6]]
floor = ["MQ vdsat"]
ceiling = ["MP vdsat"]

[[stack.devices]]
name = "MP"
cell = "MP"
pins = "GA GA VDD"

[[stack.devices]]
name = "MN"
cell = "MN"
pins = "GN GN VSS"
