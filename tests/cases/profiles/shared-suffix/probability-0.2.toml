# An audit profile copied from the default with only the probability changed, suffix included.

suffix = "nbti10y"
years = 10.0
temperature = 105.0
vdd = "nominal"
period = 0.01
probability = 0.2

[inputs]
