* deliberately garbled: m=2 instead of two devices
.SUBCKT garbled_multiplier X A VDD VSS
MN0 X A VSS VSS sg13_lv_nmos m=2 w=400.00n l=130.00n ng=1
.ENDS
