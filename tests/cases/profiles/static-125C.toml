# Every input held low for ten years at 125 °C, the top of the models' range, with a suffix of its own.

suffix = "nbtistatic125"
years = 10.0
temperature = 125.0
vdd = "nominal"
period = 0.01
probability = 0.0

[inputs]
