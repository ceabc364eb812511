# Rows without caps, so the trunk channel is the right edge
name = "bare"
ports = ["A", "B", "VDD", "VSS"]

[[group]]
name = "pair"
device = "sg13_lv_nmos"
finger_w = 1.0
length = 0.4
source = "VSS"
devices = [
    { name = "MA", drain = "A", gate = "B", fingers = 8 },
    { name = "MB", drain = "B", gate = "A", fingers = 8 },
]

[[group]]
name = "load"
device = "sg13_lv_pmos"
finger_w = 2.0
length = 0.8
source = "VDD"
devices = [
    { name = "MC", drain = "A", gate = "A", fingers = 4 },
    { name = "MD", drain = "B", gate = "A", fingers = 4 },
]
