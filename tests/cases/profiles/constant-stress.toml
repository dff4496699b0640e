# Every input held low for ten years at 105 °C, so every PMOS is under constant stress.

suffix = "nbtistatic"
years = 10.0
temperature = 105.0
vdd = "nominal"
period = 0.01
probability = 0.0

[inputs]
