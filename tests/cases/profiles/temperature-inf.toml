# The default profile with an infinite stress temperature.

suffix = "nbtihot"
years = 10.0
temperature = inf
vdd = "nominal"
period = 0.01
probability = 0.5

[inputs]
