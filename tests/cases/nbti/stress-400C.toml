# The default profile with stress at 400 °C, where the shift passes half the overdrive.

suffix = "nbti400c"
years = 10.0
temperature = 400.0
vdd = "nominal"
period = 0.01
probability = 0.5

[inputs]
