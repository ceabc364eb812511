# Uneven rows, a PMOS row on its own well net and an oblong cap for the layout tests
name = "uneven"
ports = ["A", "B", "C", "VB", "VDD", "VSS"]

[[group]]
name = "sink"
device = "sg13_lv_nmos"
finger_w = 0.5
length = 0.13
source = "VSS"
devices = [
    { name = "MA", drain = "A", gate = "B", fingers = 12 },
    { name = "MB", drain = "B", gate = "B", fingers = 4 },
    { name = "MC", drain = "C", gate = "B", fingers = 2 },
]

[[group]]
name = "load"
device = "sg13_lv_pmos"
finger_w = 0.8
length = 0.4
source = "VDD"
devices = [
    { name = "MP", drain = "A", gate = "C", fingers = 8 },
    { name = "MQ", drain = "C", gate = "C", fingers = 2 },
]

[[group]]
name = "island"
device = "sg13_lv_pmos"
finger_w = 1.0
length = 0.5
source = "VB"
well = "VB"
matched = false
devices = [{ name = "MW", drain = "B", gate = "A", fingers = 2 }]

[[cap]]
name = "CA"
plus = "A"
minus = "C"
w = 6.0
l = 2.5
