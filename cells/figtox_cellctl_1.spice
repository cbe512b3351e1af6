* figtox_cellctl_1: SA = !(M & (N | (R & C))), SB = !M & (N | (R & C))
.subckt figtox_cellctl_1 M N R C SA SB VDD VSS
XMN1 NB N VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMN2 NB R I1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMN3 I1 C VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP1 P1 N VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMP2 NB R P1 VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMP3 NB C P1 VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMN4 ON NB VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP4 ON NB VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMN5 I2 ON VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMN6 SA M I2 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP5 SA ON VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMP6 SA M VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMN7 SB M VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMN8 SB NB VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP7 P2 M VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMP8 SB NB P2 VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XTS VSS VSS ptap1 w=8.64u l=0.36u
XTW VDD VDD ntap1 w=8.64u l=0.36u
.ends figtox_cellctl_1
