* figtox_nand2_1: Y = !(A & B)
.subckt figtox_nand2_1 A B Y VDD VSS
XMNA Y A N1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMNB N1 B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMPA Y A VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMPB Y B VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XTS VSS VSS ptap1 w=2.4u l=0.36u
XTW VDD VDD ntap1 w=2.4u l=0.36u
.ends figtox_nand2_1
