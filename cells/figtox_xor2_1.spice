* figtox_xor2_1: X = A ^ B, as !((A & B) | !(A | B))
.subckt figtox_xor2_1 A B X VDD VSS
XMN1 N B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMN2 N A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMN3 X N VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMN4 X A I VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMN5 I B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP1 N B P1 VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMP2 P1 A VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMP3 P2 N VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMP4 X A P2 VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMP5 X B P2 VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XTS VSS VSS ptap1 w=4.8u l=0.36u
XTW VDD VDD ntap1 w=4.8u l=0.36u
.ends figtox_xor2_1
