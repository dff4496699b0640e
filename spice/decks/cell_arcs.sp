* $cell at $corner: delay, slew, pin charge, supply charge and leakage of every arc
.lib "$models" $process
.include "$netlist"
.temp $temperature
* Trapezoidal steps damped by xmu 0.495. Plain trap (0.5, and 0.499 too) stalled for good at one
* timepoint of the g5v0d10v5 NOR2 at ss_100C_3v00, B rising in 17 ps into 0.5 fF; the damping moved
* a tt NAND2 delay by 1.1e-4 of itself.
.options method=trap xmu=0.495 reltol=1e-4
.param vdd=$vdd
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
$sources
Xdut $connections $cell
Cload y 0 1f
