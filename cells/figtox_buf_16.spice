* figtox_buf_16: X = A, an inverter of four fingers driving an inverter of sixteen
* four input fingers give Z a fanout of four, the least-delay stage ratio, and keep A at four unit gates
.subckt figtox_buf_16 A X VDD VSS
XMN1 Z A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=4
XMP1 Z A VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=4
XMN2 X Z VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=16
XMP2 X Z VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=16
XTS VSS VSS ptap1 w=17.28u l=0.36u
XTW VDD VDD ntap1 w=17.28u l=0.36u
.ends figtox_buf_16
