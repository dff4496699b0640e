* RC stage: a sheet resistor of 10 squares into the stage capacitance
.include "models/rc_models.sp"
.subckt rc_stage in out gnd
R1 in out rpoly w=1u l=10u
C1 out gnd {stage_cap}
.ends
