* PMOS operating point: |Vth| at Vgs = -Vdd, Vds = -0.05 V, and the model card's toxe
.lib "$models" $process
.temp $temperature
.options reltol=1e-4
Vg g 0 0
Vd d 0 {$vdd - 0.05}
Vs s 0 $vdd
Vb b 0 $vdd
Xp d g s b $pmos w=$width l=$length

