* $cell at $corner: delay, slew, pin charge, supply charge and leakage of every arc
.lib "$models" $process
.include "$netlist"
.temp $temperature
* Trapezoidal steps damped by xmu 0.45. With plain trap one point of the g5v0d10v5 NOR2 at
* ss_100C_3v00 never ended, and with 0.495 its neighbour stopped on "timestep too small". The
* damping moves a tt NAND2 delay by 1.1e-3 of itself, and gear would take the bench's gear case away.
.options $options
.param vdd=$vdd
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
$sources
Xdut $connections $cell
Cload y 0 1f
