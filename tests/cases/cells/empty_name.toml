# An empty kit cell name
[own]
flavours = ["01v8"]
kinds = ["inv"]

[kit]
supply = "1v8"
cells = ["sky130_fd_sc_hd__inv_2", ""]
