* deliberately garbled: finger width off the 10 nm grid
.SUBCKT garbled_off_grid X A VDD VSS
MN0 X A VSS VSS sg13_lv_nmos m=1 w=405.00n l=130.00n ng=1
.ENDS
