# A flavour that data/flavours.toml does not hold
[own]
flavours = ["01v8", "01v9"]
kinds = ["inv"]

[kit]
supply = "1v8"
cells = ["sky130_fd_sc_hd__inv_2"]
