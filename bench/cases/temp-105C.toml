# Bench case: timing temperature 105 C
summary = "timing temperature 105 C against 25 C"
corner = "tt_025C_1v80"
expect = "moves"
temperature = 105.0
