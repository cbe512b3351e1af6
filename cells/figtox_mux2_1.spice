* figtox_mux2_1: X = S ? A1 : A0, two tristate inverters and an output inverter
.subckt figtox_mux2_1 A0 A1 S X VDD VSS
XMN1 SB S VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP1 SB S VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMN2 I1 A0 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMN3 XB SB I1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP2 P1 A0 VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMP3 XB S P1 VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMN4 I2 A1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMN5 XB S I2 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP4 P2 A1 VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMP5 XB SB P2 VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMN6 X XB VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP6 X XB VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XTS VSS VSS ptap1 w=5.28u l=0.36u
XTW VDD VDD ntap1 w=5.28u l=0.36u
.ends figtox_mux2_1
