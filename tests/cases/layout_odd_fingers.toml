# MA has an odd finger count, which no row can hold
name = "odd"
ports = ["A", "B", "VSS"]

[[group]]
name = "sink"
device = "sg13_lv_nmos"
finger_w = 0.5
length = 0.13
source = "VSS"
devices = [{ name = "MA", drain = "A", gate = "B", fingers = 3 }]
