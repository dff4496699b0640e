* Slow corner
.param corner_scale = 1.1
