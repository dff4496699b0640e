* $cell at $corner
.include "$netlist"
Vpwr$suffix vpwr$suffix 0 $vdd
Vgnd$suffix vgnd$suffix 0 0
$sources
Xdut$suffix $connections $cell
Cload$suffix y$suffix 0 1f
