* $cell at $corner for the alpha-power fit: a straight input ramp into a load capacitor
.lib "$models" $process
.include "$netlist"
.temp $temperature
.options reltol=1e-4
Vpwr vpwr 0 $vdd
Vgnd vgnd 0 0
Va a 0 pwl(0 0 1n 0)
Xdut a vgnd vgnd vpwr vpwr y $cell
Cload y 0 1f
