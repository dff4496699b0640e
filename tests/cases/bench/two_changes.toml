# A case that changes two things
summary = "reltol and temperature at once"
corner = "tt_025C_1v80"
expect = "moves"
temperature = 105.0

[options]
reltol = "1e-3"
