# The default profile with a suffix that is not a plain word.

suffix = "nbti_10y"
years = 10.0
temperature = 105.0
vdd = "nominal"
period = 0.01
probability = 0.5

[inputs]
