# A configuration cut off in its first corner.
kind = "models"
[[corner]]
name = "ss_100C_1v60
