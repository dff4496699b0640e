# A corner whose Vdd is not a number
[tt_025C_1v80]
process = "tt"
temperature = 25.0
supply = "1v8"
vdd = nan
kit_liberty = "sky130_fd_sc_hd__tt_025C_1v80.lib"
