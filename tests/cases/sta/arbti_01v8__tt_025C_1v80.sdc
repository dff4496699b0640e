# Made-up late cell derates for library arbti_01v8__tt_025C_1v80, in the form arbti.derate writes; the values serve the tests only
# arbti_inv_01v8 Y rise from A fall
set_timing_derate -late -cell_delay -fall 1.243712 [get_lib_cells arbti_01v8__tt_025C_1v80/arbti_inv_01v8]
# arbti_inv_01v8 Y fall from A rise
set_timing_derate -late -cell_delay -rise 1.004210 [get_lib_cells arbti_01v8__tt_025C_1v80/arbti_inv_01v8]
# arbti_nand2_01v8 Y rise from A or B fall
set_timing_derate -late -cell_delay -fall 1.231840 [get_lib_cells arbti_01v8__tt_025C_1v80/arbti_nand2_01v8]
# arbti_nand2_01v8 Y fall from A or B rise
set_timing_derate -late -cell_delay -rise 1.006315 [get_lib_cells arbti_01v8__tt_025C_1v80/arbti_nand2_01v8]
# arbti_nor2_01v8 Y rise from A or B fall
set_timing_derate -late -cell_delay -fall 1.262905 [get_lib_cells arbti_01v8__tt_025C_1v80/arbti_nor2_01v8]
# arbti_nor2_01v8 Y fall from A or B rise
set_timing_derate -late -cell_delay -rise 1.003118 [get_lib_cells arbti_01v8__tt_025C_1v80/arbti_nor2_01v8]
