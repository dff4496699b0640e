# A kit configuration of two cells at two corners, for the medians' tests
kind = "models"
kit = "sky130hd"

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.6
temp = 100
lib = ["build/lib/ss_100C_1v60/arbti_sky130_fd_sc_hd__ss_100C_1v60.lib"]

[[corner]]
name = "ff_n40C_1v95"
process = "ff"
vdd = 1.95
temp = -40
lib = ["build/lib/ff_n40C_1v95/arbti_sky130_fd_sc_hd__ff_n40C_1v95.lib"]

[library]
cells = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__clkbuf_8"]
