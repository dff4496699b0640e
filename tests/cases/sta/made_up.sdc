# Made-up late cell derates of 1.25 for library arbti_made_up, in the form arbti.derate writes
# sharp_inverter Y rise from A fall
set_timing_derate -late -cell_delay -fall 1.250000 [get_lib_cells arbti_made_up/sharp_inverter]
# sharp_inverter Y fall from A rise
set_timing_derate -late -cell_delay -rise 1.250000 [get_lib_cells arbti_made_up/sharp_inverter]
# soft_inverter Y rise from A fall
set_timing_derate -late -cell_delay -fall 1.250000 [get_lib_cells arbti_made_up/soft_inverter]
# soft_inverter Y fall from A rise
set_timing_derate -late -cell_delay -rise 1.250000 [get_lib_cells arbti_made_up/soft_inverter]
