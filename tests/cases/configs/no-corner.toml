# A configuration with no corner.
kind = "models"
kit = "sky130"

[library]
cells = ["arbti_inv_01v8"]
netlist = "build/netlists/{corner}/{cell}.sp"
