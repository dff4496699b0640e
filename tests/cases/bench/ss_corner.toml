# A case at a corner the short baseline has no rows of
summary = "reltol 1e-3 at ss"
corner = "ss_100C_1v60"
expect = "moves"

[options]
reltol = "1e-3"
