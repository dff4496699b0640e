# Bench case: timing temperature -40 C
summary = "timing temperature -40 C against 25 C"
corner = "tt_025C_1v80"
expect = "moves"
temperature = -40.0
