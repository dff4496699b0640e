# A lifetime of 1e-10 years (3.2 ms), shorter than one T_clk of 10 ms.

suffix = "nbtishort"
years = 1e-10
temperature = 105.0
vdd = "nominal"
period = 0.01
probability = 0.5

[inputs]
