# Made-up derates for tests/cases/paths/two_edges.lib, in the form arbti.derate writes: the rising output under -fall
set_timing_derate -late -cell_delay -fall 1.25 [get_lib_cells arbti_paths_case/edge_inverter]
set_timing_derate -late -cell_delay -rise 0.99 [get_lib_cells arbti_paths_case/edge_inverter]
