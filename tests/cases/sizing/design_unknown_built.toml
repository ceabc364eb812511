[status]
built = "chosen"
meets_every_row = false

[design.noise]
cin_units = 4
