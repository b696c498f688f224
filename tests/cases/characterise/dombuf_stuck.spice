* deliberately broken: X is held low by an nmos that is always on
.subckt pindo_dombuf_1 X A CLK VDD VSS
XHOLD X VDD VSS VSS sg13_lv_nmos w=2u l=0.13u
XGATEA VSS A VSS VSS sg13_lv_nmos w=0.7u l=0.13u
XGATECLK VSS CLK VSS VSS sg13_lv_nmos w=0.7u l=0.13u
.ends pindo_dombuf_1
