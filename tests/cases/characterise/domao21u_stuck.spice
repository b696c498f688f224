* deliberately broken: X is held low by an nmos that is always on
.subckt pindo_domao21u_1 X A1 A2 B1 CLK CLK2 VDD VSS
XHOLD X VDD VSS VSS sg13_lv_nmos w=2u l=0.13u
XGATEA1 VSS A1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XGATEA2 VSS A2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XGATEB1 VSS B1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XGATECLK VSS CLK VSS VSS sg13_lv_nmos w=0.7u l=0.13u
XGATECLK2 VSS CLK2 VSS VSS sg13_lv_nmos w=0.7u l=0.13u
.ends pindo_domao21u_1
