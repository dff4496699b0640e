* Bench case $case: the $variant netlists at $corners, each cell with its own supply, inputs and load
.lib "$models" $process
.temp $temperature
.options $options
$cells
