# A flavour given as a value where its table belongs
01v8 = "sky130_fd_pr__pfet_01v8"
