* pindo_domao21u_1 from its schematic, no parasitics
.subckt pindo_domao21u_1 X A1 A2 B1 CLK CLK2 VDD VSS
XMP0 dyn CLK p1 VDD sg13_lv_pmos w=1.36u l=0.13u ng=2
XMP1 p1 CLK2 VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=2
XMP2 dyn X VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMN0 dyn B1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=2
XMN1 dyn A1 n1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=2
XMN2 n1 A2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
XMP3 X dyn VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=2
XMN3 X dyn VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends pindo_domao21u_1
