* deliberately garbled: the subcircuit is never closed
.SUBCKT garbled_no_ends X A VDD VSS
MN0 X A VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
