# A case whose option is the baseline's own value
summary = "reltol 1e-4 again"
corner = "tt_025C_1v80"
expect = "moves"

[options]
reltol = "1e-4"
