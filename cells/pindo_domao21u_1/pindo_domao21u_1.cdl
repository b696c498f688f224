************************************************************************
* pindo_domao21u_1.cdl  unfooted domino carry merge, series precharge
************************************************************************
.SUBCKT pindo_domao21u_1 X A1 A2 B1 CLK CLK2 VDD VSS
*.PININFO A1:I A2:I B1:I CLK:I CLK2:I X:O VDD:B VSS:B
* series precharge, own phase next to dyn, and keeper
MP0 dyn CLK p1 VDD sg13_lv_pmos m=1 w=1.36u l=130.00n ng=2
MP1 p1 CLK2 VDD VDD sg13_lv_pmos m=1 w=2.04u l=130.00n ng=3
MP2 dyn X VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* B1 and A1 drain on dyn inside the p+ ring, A2 outside, no foot
MN0 dyn B1 VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=2
MN1 dyn A1 n1 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=2
MN2 n1 A2 VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
* high-skewed output inverter, P:N = 4:1
MP3 X dyn VDD VDD sg13_lv_pmos m=1 w=2.20u l=130.00n ng=2
MN3 X dyn VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
.ENDS
