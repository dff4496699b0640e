* $cell at $corner: delay, slew, pin charge, supply charge and leakage of every arc
.lib "$models" $process
.include "$netlist"
.temp $temperature
.options method=trap reltol=1e-4
.param vdd=$vdd
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
$sources
Xdut $connections $cell
Cload y 0 1f
