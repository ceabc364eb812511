# a noise row with both a lower and an upper limit
[[spec]]
name = "noise"
figure = "noise.input_noise_uv"
min = 1
max = 150
