* figtox_fill_2: row fill with tie stripes
.subckt figtox_fill_2 VDD VSS
XTS VSS VSS ptap1 w=0.96u l=0.36u
XTW VDD VDD ntap1 w=0.96u l=0.36u
.ends figtox_fill_2
