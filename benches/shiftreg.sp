* shiftreg: an 80-bit pattern clocked through the 64-stage chain at 200 MHz after reset
xdut clk d reset_b q vdd vss figtox_shiftreg
vsupply vdd 0 {vdd}
vground vss 0 0

* Q on the pad pin of an analog pad, with the board's load, as the capture bench loads SOUT
cpad q 0 0.33p
cboard q 0 10p

* reset released 2 ns before the first rising edge
vreset reset_b 0 pwl(0 0 2.95n 0 3.05n {vdd})

* rising edges at 5 ns and every 5 ns after, each 0.1 ns long
vclk clk 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 2.4n 5n)

* bit k of the pattern from 3.5 ns after clock k - 1 to 3.5 ns after clock k, the first at 3.5 ns
* the clock reaches stage 0 last, about 1 ns after CLK, so D changes near the middle of its period
vdata d 0 pwl(0 0 3.45n 0 3.55n {vdd} 33.45n {vdd} 33.55n 0 38.45n 0
+ 38.55n {vdd} 63.45n {vdd} 63.55n 0 73.45n 0 73.55n {vdd} 93.45n {vdd}
+ 93.55n 0 98.45n 0 98.55n {vdd} 103.45n {vdd} 103.55n 0 108.45n 0
+ 108.55n {vdd} 123.45n {vdd} 123.55n 0 143.45n 0 143.55n {vdd} 153.45n {vdd}
+ 153.55n 0 158.45n 0 158.55n {vdd} 173.45n {vdd} 173.55n 0 178.45n 0
+ 178.55n {vdd} 183.45n {vdd} 183.55n 0 193.45n 0 193.55n {vdd} 203.45n {vdd}
+ 203.55n 0 218.45n 0 218.55n {vdd} 223.45n {vdd} 223.55n 0 228.45n 0
+ 228.55n {vdd} 233.45n {vdd} 233.55n 0 238.45n 0 238.55n {vdd} 248.45n {vdd}
+ 248.55n 0 273.45n 0 273.55n {vdd} 278.45n {vdd} 278.55n 0 283.45n 0
+ 283.55n {vdd} 303.45n {vdd} 303.55n 0 318.45n 0 318.55n {vdd} 333.45n {vdd}
+ 333.55n 0 338.45n 0 338.55n {vdd} 348.45n {vdd} 348.55n 0 353.45n 0
+ 353.55n {vdd} 363.45n {vdd} 363.55n 0 373.45n 0 373.55n {vdd} 378.45n {vdd}
+ 378.55n 0 388.45n 0 388.55n {vdd} 393.45n {vdd} 393.55n 0 398.45n 0
+ 398.55n {vdd})

* trapezoidal steps stop on the extracted routed chain with a NaN in the solution ("timestep too small"
* at the typical and fast corners), so the deck integrates by Gear's method; KLU factors it about 1.5 times faster
.option klu method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=6
save v(q)
* the last bit is launched at 715 ns and read in its eye up to 7.5 ns later
tran 10p 725n 0 100p
* read in its eye by python -m figtox.shiftreg.bench, run after the deck
wrdata shiftreg.txt v(q)
.endc
.end
