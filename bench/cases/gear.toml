# Bench case: Gear integration in every cell deck
summary = "method gear against trap"
corner = "tt_025C_1v80"
expect = "moves"

[options]
method = "gear"
