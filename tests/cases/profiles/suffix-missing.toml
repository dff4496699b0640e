# The default profile without its suffix.

years = 10.0
temperature = 105.0
vdd = "nominal"
period = 0.01
probability = 0.5

[inputs]
