# Map the small design with one Liberty through abc; yosys -e turns every warning into an error.
# ARBTI_LIBERTY, ARBTI_DESIGN and ARBTI_REPORT name the Liberty, the Verilog and the statistics file.
yosys -import

foreach name {ARBTI_LIBERTY ARBTI_DESIGN ARBTI_REPORT} {
    if {![info exists ::env($name)]} {
        error "map.tcl: $name is not set"
    }
}
set liberty $::env(ARBTI_LIBERTY)
if {![file isfile $liberty]} {
    error "map.tcl: the Liberty $liberty is missing"
}

# Synthesis and mapping
read_liberty -lib $liberty
read_verilog $::env(ARBTI_DESIGN)
synth -top small_design -flatten
# ABC's default mapper for a Liberty (&nf) crashes on a library without a buffer, and the own
# libraries have none. The script is Yosys's default for -liberty with the classic map in its place.
abc -liberty $liberty -script {+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;dch,-f;map}
opt_clean -purge

# No generic cell may be left
select -assert-none {t:$*}
tee -q -o $::env(ARBTI_REPORT) stat -json -liberty $liberty
