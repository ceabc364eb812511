# Short devices with few fingers and a cap at the MIM area minimum
name = "short"
ports = ["A", "B", "VB", "VSS"]

[[group]]
name = "sink"
device = "sg13_lv_nmos"
finger_w = 0.3
length = 0.13
source = "VSS"
devices = [
    { name = "MA", drain = "A", gate = "B", fingers = 2 },
    { name = "MB", drain = "B", gate = "B", fingers = 2 },
]

[[group]]
name = "load"
device = "sg13_lv_pmos"
finger_w = 0.6
length = 0.15
source = "VB"
well = "VB"
matched = false
devices = [{ name = "MP", drain = "A", gate = "A", fingers = 2 }]

[[cap]]
name = "CA"
plus = "A"
minus = "VSS"
w = 1.15
l = 1.15
