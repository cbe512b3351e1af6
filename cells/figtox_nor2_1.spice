* figtox_nor2_1: Y = !(A | B)
.subckt figtox_nor2_1 A B Y VDD VSS
XMNA Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMNB Y B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMPA P1 A VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMPB Y B P1 VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XTS VSS VSS ptap1 w=2.4u l=0.36u
XTW VDD VDD ntap1 w=2.4u l=0.36u
.ends figtox_nor2_1
