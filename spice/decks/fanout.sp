* Stages and chains with real gate fanout, netlists of $corner
* Written apart from the characteriser's decks. Every ramp rises and falls once, and each set-up's
* delay runs from its ramp to its measured node, which drives real gates.
.lib "$models" $process
$includes
.temp $temperature
.options reltol=1e-4
.param vdd=$vdd
Vpwr vpwr 0 {vdd}
$sources
$gates
$caps
