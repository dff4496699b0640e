# The same flavour named twice
[own]
flavours = ["01v8", "01v8_lvt", "01v8"]
kinds = ["inv", "nand2", "nor2"]

[kit]
supply = "1v8"
cells = ["sky130_fd_sc_hd__inv_2"]
