* Stage netlist, reaching the library through the short form
.inc lib/library.sp
R1 a b 1k
