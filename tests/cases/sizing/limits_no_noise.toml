# limits with the noise row left out
kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "gain"
figure = "gain.dc_gain_db"
min = 40

[[spec]]
name = "settling"
figure = "step.settle_error_pct"
max = 0.1
