* arbti_nand2_01v8 at ff_n40C_1v95: B falls in 38.4 ps with A high, into 29.2 fF
.lib "$models" ff
.temp -40
.include "$netlist"
xdut a b 0 0 vpwr vpwr y arbti_nand2_01v8
vvpwr vpwr 0 1.95
va a 0 1.95
vb b 0 pwl(0 1.95 59.2088p 1.95 97.6265p 0 1000n 0)
cload y 0 29.2258f
.options method=trap reltol=1e-4
