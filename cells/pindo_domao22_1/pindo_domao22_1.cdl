************************************************************************
* pindo_domao22_1.cdl  footed domino AO22, internal stack precharge
************************************************************************
.SUBCKT pindo_domao22_1 X A1 A2 B1 B2 CLK VDD VSS
*.PININFO A1:I A2:I B1:I B2:I CLK:I X:O VDD:B VSS:B
* precharge and keeper, drains on dyn inside the n+ ring
MP0 dyn CLK VDD VDD sg13_lv_pmos m=1 w=760.00n l=130.00n ng=2
MP1 dyn X VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* internal stack nodes precharged on CLK, outside the rings
MP3 n1 CLK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP4 n2 CLK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* A1 and B1 drain on dyn inside the p+ ring
MN0 dyn A1 n1 VSS sg13_lv_nmos m=1 w=1.40u l=130.00n ng=2
MN1 dyn B1 n2 VSS sg13_lv_nmos m=1 w=1.40u l=130.00n ng=2
* A2, B2 and foot outside the rings, wider one level down
MN2 n1 A2 foot VSS sg13_lv_nmos m=1 w=1.92u l=130.00n ng=2
MN3 n2 B2 foot VSS sg13_lv_nmos m=1 w=1.92u l=130.00n ng=2
MN4 foot CLK VSS VSS sg13_lv_nmos m=1 w=1.92u l=130.00n ng=2
* high-skewed output inverter, P:N = 4:1
MP2 X dyn VDD VDD sg13_lv_pmos m=1 w=2.20u l=130.00n ng=2
MN5 X dyn VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
.ENDS
