# Bench case: timing temperature 150 C
summary = "timing temperature 150 C against 25 C"
corner = "tt_025C_1v80"
expect = "moves"
temperature = 150.0
