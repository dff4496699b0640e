# The default profile cut to three years, with a suffix of its own.

suffix = "nbti3y"
years = 3.0
temperature = 105.0
vdd = "nominal"
period = 0.01
probability = 0.5

[inputs]
