* figtox_buf_1: X = A, two inverters
.subckt figtox_buf_1 A X VDD VSS
XMN1 Z A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP1 Z A VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMN2 X Z VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP2 X Z VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XTS VSS VSS ptap1 w=2.4u l=0.36u
XTW VDD VDD ntap1 w=2.4u l=0.36u
.ends figtox_buf_1
