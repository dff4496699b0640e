# Bench case: a looser relative tolerance in every cell deck
summary = "reltol 1e-3 against the baseline's 1e-4"
corner = "tt_025C_1v80"
expect = "moves"

[options]
reltol = "1e-3"
