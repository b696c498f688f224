* a device line continued on the next line
.SUBCKT continued_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1
+ w=400.00n l=130.00n ng=2
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=2
.ENDS
