[[spec]]
name = "settling"
figure = "step.settle_error_pct"
max = 0.1
