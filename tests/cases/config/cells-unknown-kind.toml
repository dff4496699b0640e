# A kind that arbti.cells does not build
[own]
flavours = ["01v8"]
kinds = ["inv", "nor3"]

[kit]
supply = "1v8"
cells = ["sky130_fd_sc_hd__inv_2"]
