* figtox_fill_1: row fill with tie stripes
.subckt figtox_fill_1 VDD VSS
XTS VSS VSS ptap1 w=0.48u l=0.36u
XTW VDD VDD ntap1 w=0.48u l=0.36u
.ends figtox_fill_1
