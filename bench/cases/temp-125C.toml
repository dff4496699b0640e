# Bench case: timing temperature 125 C
summary = "timing temperature 125 C against 25 C"
corner = "tt_025C_1v80"
expect = "moves"
temperature = 125.0
