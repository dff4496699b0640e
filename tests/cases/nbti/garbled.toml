# A parameter set whose [constants] table is never closed.
n = "1/6"
source = "none"

[constants
Ea = 0.49
