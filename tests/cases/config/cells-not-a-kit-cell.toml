# A kit cell without its kit
[own]
flavours = ["01v8"]
kinds = ["inv"]

[kit]
supply = "1v8"
cells = ["sky130_fd_sc_hd__inv_2", "inv_1"]
