* figtox_dff_1: Q = D at the rising edge of CLK, RESET_B low clears Q
.subckt figtox_dff_1 D CLK RESET_B Q VDD VSS
XMN1 CLKB CLK VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP1 CLKB CLK VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMN2 CLKI CLKB VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP2 CLKI CLKB VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMN3 Y0 D G VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMN4 A CLKB Y0 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP3 Z0 D VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMP4 A CLKI Z0 VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMN5 A CLKI Y1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMN6 Y1 B G VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP5 A CLKB Z1 VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMP6 Z1 B VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMN7 G RESET_B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP7 A RESET_B VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMN8 B A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP8 B A VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMN9 C CLKI B VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP9 C CLKB B VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMN10 C CLKB Y2 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMN11 Y2 E VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP10 C CLKI Z2 VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMP11 Z2 E VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMN12 X RESET_B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMN13 E C X VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP12 E RESET_B VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMP13 E C VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XMN14 Q E VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP14 Q E VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XTS VSS VSS ptap1 w=13.92u l=0.36u
XTW VDD VDD ntap1 w=13.92u l=0.36u
.ends figtox_dff_1
