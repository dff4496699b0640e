* Typical corner
.param corner_scale = 1.0
