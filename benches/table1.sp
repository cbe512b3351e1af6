* table1: the four codes of Table 1 of the reference paper through the Table 1 slice
xdut a1 a2 r1 r2 r3 vdd vss figtox_therm2_1
vsupply vdd 0 {vdd}
vground vss 0 0

* A1 A2 = 00, 01, 10, 11 for 5 ns each
va1 a1 0 pulse(0 {vdd} 9.95n 0.1n 0.1n 9.9n 20n)
va2 a2 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 4.9n 10n)

.control
tran 10p 20n 0 100p
meas tran supply find v(vdd) at=1n

* R1 R2 R3 of each code, sampled a nanosecond before the next
meas tran r1_00 find v(r1) at=4n
meas tran r2_00 find v(r2) at=4n
meas tran r3_00 find v(r3) at=4n
meas tran r1_01 find v(r1) at=9n
meas tran r2_01 find v(r2) at=9n
meas tran r3_01 find v(r3) at=9n
meas tran r1_10 find v(r1) at=14n
meas tran r2_10 find v(r2) at=14n
meas tran r3_10 find v(r3) at=14n
meas tran r1_11 find v(r1) at=19n
meas tran r2_11 find v(r2) at=19n
meas tran r3_11 find v(r3) at=19n

* an output is right only within 10% of the rail that Table 1 gives
let high = 0.9 * supply
let low = 0.1 * supply
let wrong_low = (r1_00 gt low) + (r2_00 gt low) + (r3_00 gt low) + (r2_01 gt low) + (r3_01 gt low) + (r3_10 gt low)
let wrong_high = (r1_01 lt high) + (r1_10 lt high) + (r2_10 lt high) + (r1_11 lt high) + (r2_11 lt high) + (r3_11 lt high)
let errors = wrong_low + wrong_high
print errors
.endc
.end
