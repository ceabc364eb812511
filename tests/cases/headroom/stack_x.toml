# X stack of the amplifier-held CCII, forced at 20 uA
[[stack]]
name = "x"
node = "X"
need = [0.44, 0.76]
sources = [["GA", "X", 20e-6], ["X", "GN", 20e-6]]
floor = ["MN vdsat"]
ceiling = ["MP vdsat"]

[[stack.devices]]
name = "MP"
cell = "MP"
pins = "GA GA VDD"
current = 20e-6

[[stack.devices]]
name = "MN"
cell = "MN"
pins = "GN GN VSS"
current = 20e-6
