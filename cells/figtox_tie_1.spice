* figtox_tie_1: HI = 1, LO = 0
.subckt figtox_tie_1 HI LO VDD VSS
XMN LO HI VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP HI LO VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XTS VSS VSS ptap1 w=1.44u l=0.36u
XTW VDD VDD ntap1 w=1.44u l=0.36u
.ends figtox_tie_1
