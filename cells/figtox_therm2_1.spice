* figtox_therm2_1: R1 = A1 | A2, R2 = A1, R3 = A1 & A2 (a row of Table 1 of the reference paper)
.subckt figtox_therm2_1 A1 A2 R1 R2 R3 VDD VSS
XMN1 X A2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMN2 X A1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP1 X A2 P1 VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMP2 P1 A1 VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMN3 R1 X VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP3 R1 X VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMN4 I1 A1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMN5 Y A2 I1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP4 Y A1 VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMP5 Y A2 VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMN6 R3 Y VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP6 R3 Y VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMN7 Z A1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP7 Z A1 VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMN8 R2 Z VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP8 R2 Z VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XTS VSS VSS ptap1 w=8.64u l=0.36u
XTW VDD VDD ntap1 w=8.64u l=0.36u
.ends figtox_therm2_1
