* Second simulation of an own inverter's pin capacitances, leakage and energy, each edge from its DC point
* Written apart from spice/decks; tests/test_figures.py fills in its fields and runs it in batch mode.
.lib "{models}" {process}
.include "{netlist}"
.temp {temperature}
.options reltol=1e-4
.param supply={vdd}

* Pin capacitance: one copy per input edge at the reference slew and load
Vpwr_pin_rise pwr_pin_rise 0 {{supply}}
Va_pin_rise a_pin_rise 0 pwl(0 0 {start} 0 {pin_ramp_end} {{supply}})
Xpin_rise a_pin_rise 0 0 pwr_pin_rise pwr_pin_rise y_pin_rise {cell}
Cpin_rise y_pin_rise 0 {pin_load}

Vpwr_pin_fall pwr_pin_fall 0 {{supply}}
Va_pin_fall a_pin_fall 0 pwl(0 {{supply}} {start} {{supply}} {pin_ramp_end} 0)
Xpin_fall a_pin_fall 0 0 pwr_pin_fall pwr_pin_fall y_pin_fall {cell}
Cpin_fall y_pin_fall 0 {pin_load}

* Charge to the delay threshold: one copy per input edge at the threshold slew, loaded by four
* times the written pin capacitance
Vpwr_threshold_rise pwr_threshold_rise 0 {{supply}}
Va_threshold_rise a_threshold_rise 0 pwl(0 0 {start} 0 {threshold_ramp_end} {{supply}})
Xthreshold_rise a_threshold_rise 0 0 pwr_threshold_rise pwr_threshold_rise y_threshold_rise {cell}
Cthreshold_rise y_threshold_rise 0 {threshold_load}

Vpwr_threshold_fall pwr_threshold_fall 0 {{supply}}
Va_threshold_fall a_threshold_fall 0 pwl(0 {{supply}} {start} {{supply}} {threshold_ramp_end} 0)
Xthreshold_fall a_threshold_fall 0 0 pwr_threshold_fall pwr_threshold_fall y_threshold_fall {cell}
Cthreshold_fall y_threshold_fall 0 {threshold_load}

* Energy: one copy per input edge at the energy slew and load
Vpwr_energy_rise pwr_energy_rise 0 {{supply}}
Va_energy_rise a_energy_rise 0 pwl(0 0 {start} 0 {energy_ramp_end} {{supply}})
Xenergy_rise a_energy_rise 0 0 pwr_energy_rise pwr_energy_rise y_energy_rise {cell}
Cenergy_rise y_energy_rise 0 {energy_load}

Vpwr_energy_fall pwr_energy_fall 0 {{supply}}
Va_energy_fall a_energy_fall 0 pwl(0 {{supply}} {start} {{supply}} {energy_ramp_end} 0)
Xenergy_fall a_energy_fall 0 0 pwr_energy_fall pwr_energy_fall y_energy_fall {cell}
Cenergy_fall y_energy_fall 0 {energy_load}

.tran {step} {stop} 0 {step}

* Leakage: the supply current of the DC point that each energy copy starts from, with its input
* at one rail. A .dc sweep beside the transient would print no measurements in batch mode.
.meas tran leak_low find i(Vpwr_energy_rise) at=0
.meas tran leak_high find i(Vpwr_energy_fall) at=0

* Charges over each edge window
.meas tran pin_rise integ i(Va_pin_rise) from={start} to={pin_end}
.meas tran pin_fall integ i(Va_pin_fall) from={start} to={pin_end}
.meas tran threshold_rise integ i(Va_threshold_rise) from={start} to={threshold_crossing}
.meas tran threshold_fall integ i(Va_threshold_fall) from={start} to={threshold_crossing}
.meas tran supply_rise integ i(Vpwr_energy_rise) from={start} to={energy_end}
.meas tran supply_fall integ i(Vpwr_energy_fall) from={start} to={energy_end}
.meas tran settled_pin_rise find v(y_pin_rise) at={pin_end}
.meas tran settled_pin_fall find v(y_pin_fall) at={pin_end}
.meas tran settled_energy_rise find v(y_energy_rise) at={energy_end}
.meas tran settled_energy_fall find v(y_energy_fall) at={energy_end}

* BSIM4 runs two OpenMP threads unless num_threads says otherwise, and OMP_NUM_THREADS does not
* reach it; a batch run reads this block before its analysis
.control
set num_threads=1
.endc
.end
