# The CI sample's configuration with the lvt library at ff, which the sample does not build.
kind = "models"
kit = "sky130"

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.6
temp = 100
lib = ["build/lib/ss_100C_1v60/arbti_01v8__ss_100C_1v60.lib"]

[[corner]]
name = "ss_100C_1v60_nbti10y"
process = "ss"
vdd = 1.6
temp = 100
lib = ["build/lib/ss_100C_1v60_nbti10y/arbti_01v8__ss_100C_1v60_nbti10y.lib"]

[[corner]]
name = "ff_n40C_1v95"
process = "ff"
vdd = 1.95
temp = -40
lib = ["build/lib/ff_n40C_1v95/arbti_01v8__ff_n40C_1v95.lib",
       "build/lib/ff_n40C_1v95/arbti_01v8_lvt__ff_n40C_1v95.lib"]

[[corner]]
name = "ff_n40C_1v95_nbti10y"
process = "ff"
vdd = 1.95
temp = -40
lib = ["build/lib/ff_n40C_1v95_nbti10y/arbti_01v8__ff_n40C_1v95_nbti10y.lib"]

[library]
cells = ["arbti_inv_01v8", "arbti_nand2_01v8", "arbti_nor2_01v8"]
netlist = "build/netlists/{corner}/{cell}.sp"
