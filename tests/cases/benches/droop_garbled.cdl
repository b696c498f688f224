************************************************************************
* droop_garbled.cdl  AND2 with a device line cut short, for tests
************************************************************************
.SUBCKT pindo_domand2_1 X A B CLK VDD VSS
MP0 dyn CLK VDD VDD sg13_lv_pmos m=1 w=760.00n l=130.00n ng=2
MN0 dyn A n1
MN1 n1 B foot VSS sg13_lv_nmos m=1 w=1.92u l=130.00n ng=2
.ENDS
