* RC stage behind a fast step; the stage and its models come through two levels of includes
.include "$netlist"
Vin in 0 pulse(0 1 1n 10p 10p 100n 200n)
Xstage in out 0 rc_stage
