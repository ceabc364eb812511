# Long devices with many fingers under a PMOS first row, and a cap column taller than the rows
name = "long"
ports = ["A", "B", "C", "D", "VDD", "VSS"]

[[group]]
name = "source"
device = "sg13_lv_pmos"
finger_w = 4.0
length = 1.5
source = "VDD"
devices = [
    { name = "MA", drain = "A", gate = "C", fingers = 20 },
    { name = "MB", drain = "B", gate = "C", fingers = 20 },
    { name = "MC", drain = "C", gate = "C", fingers = 4 },
]

[[group]]
name = "sink"
device = "sg13_lv_nmos"
finger_w = 1.5
length = 3.0
source = "VSS"
devices = [
    { name = "MD", drain = "A", gate = "D", fingers = 6 },
    { name = "ME", drain = "B", gate = "D", fingers = 6 },
    { name = "MF", drain = "D", gate = "D", fingers = 2 },
]

[[cap]]
name = "CA"
plus = "A"
minus = "B"
w = 40.0
l = 35.0

[[cap]]
name = "CB"
plus = "C"
minus = "D"
w = 25.0
l = 30.0
