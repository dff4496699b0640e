# A case that names an option the cell deck does not set
summary = "a misspelt tolerance"
corner = "tt_025C_1v80"
expect = "moves"

[options]
reltoll = "1e-3"
