# a row whose device list was cut off
name = "garbled"
ports = ["A", "VSS"]

[[group]]
name = "sink"
device = "sg13_lv_nmos"
finger_w = 0.5
devices = [{ name = "MA", drain = "A", gate = "A", fingers = 2
