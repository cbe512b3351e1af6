* figtox_inv_1: Y = !A
.subckt figtox_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP Y A VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XTS VSS VSS ptap1 w=1.44u l=0.36u
XTW VDD VDD ntap1 w=1.44u l=0.36u
.ends figtox_inv_1
