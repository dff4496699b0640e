# A case with an integration method ngspice does not have
summary = "method euler"
corner = "tt_025C_1v80"
expect = "moves"

[options]
method = "euler"
