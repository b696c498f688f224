* pindo_dombuf_1 from its schematic, no parasitics
.subckt pindo_dombuf_1 X A CLK VDD VSS
XMP0 dyn CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMP1 dyn X VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMN0 dyn A foot VSS sg13_lv_nmos w=0.7u l=0.13u
XMN1 foot CLK VSS VSS sg13_lv_nmos w=0.7u l=0.13u
XMP2 X dyn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN2 X dyn VSS VSS sg13_lv_nmos w=0.28u l=0.13u
.ends pindo_dombuf_1
