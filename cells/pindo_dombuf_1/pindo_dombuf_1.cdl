************************************************************************
* pindo_dombuf_1.cdl  footed domino buffer, PMOS half keeper
************************************************************************
.SUBCKT pindo_dombuf_1 X A CLK VDD VSS
*.PININFO A:I CLK:I X:O VDD:B VSS:B
* precharge and keeper, drains on dyn inside the n+ ring
MP0 dyn CLK VDD VDD sg13_lv_pmos m=1 w=760.00n l=130.00n ng=2
MP1 dyn X VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* evaluate stack inside the p+ ring, foot at the bottom
MN0 dyn A foot VSS sg13_lv_nmos m=1 w=1.40u l=130.00n ng=2
MN1 foot CLK VSS VSS sg13_lv_nmos m=1 w=1.40u l=130.00n ng=2
* high-skewed output inverter, P:N = 4:1
MP2 X dyn VDD VDD sg13_lv_pmos m=1 w=2.20u l=130.00n ng=2
MN2 X dyn VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
.ENDS
