# Twenty years of stress at 125 °C, the top of the models' range, with a suffix of its own.

suffix = "nbti20y125c"
years = 20.0
temperature = 125.0
vdd = "nominal"
period = 0.01
probability = 0.5

[inputs]
