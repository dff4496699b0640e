# The default profile with a stress-recovery period of 1e-300 s, which leaves a shift of about 4e-51 V.

suffix = "nbtitiny"
years = 10.0
temperature = 105.0
vdd = "nominal"
period = 1e-300
probability = 0.5
