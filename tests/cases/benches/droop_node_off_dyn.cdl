************************************************************************
* droop_node_off_dyn.cdl  AND2 whose n1 has no NMOS to dyn, for tests
************************************************************************
.SUBCKT pindo_domand2_1 X A B CLK VDD VSS
*.PININFO A:I B:I CLK:I X:O VDD:B VSS:B
MP0 dyn CLK VDD VDD sg13_lv_pmos m=1 w=760.00n l=130.00n ng=2
MP1 dyn X VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN0 dyn A foot VSS sg13_lv_nmos m=1 w=1.40u l=130.00n ng=2
MN1 n1 B foot VSS sg13_lv_nmos m=1 w=1.92u l=130.00n ng=2
MN2 foot CLK VSS VSS sg13_lv_nmos m=1 w=1.92u l=130.00n ng=2
MP2 X dyn VDD VDD sg13_lv_pmos m=1 w=2.20u l=130.00n ng=2
MN3 X dyn VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
.ENDS
