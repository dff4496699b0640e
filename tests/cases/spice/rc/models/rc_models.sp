* Sheet resistance and stage capacitance of the RC stage
.param stage_cap = 1p
.model rpoly R (rsh=1000)
