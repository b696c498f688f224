* deliberately garbled: a device model the library does not use
.SUBCKT garbled_unknown X A VDD VSS
MN0 X A VSS VSS sg13_hv_nmos m=1 w=400.00n l=450.00n ng=1
.ENDS
