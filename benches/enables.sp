* enables: a 15-bit code and its complement shifted into the enable register at 200 MHz, each followed by a pulse on RESET_B
* written by python -m figtox.registers.enablesbench deck; do not edit
xdut eclk reset_b sdi en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2
+ en1 en0 vdd vss figtox_enables
vsupply vdd 0 {vdd}
vground vss 0 0

* the array's switch drivers
cen0 en0 0 20f
cen1 en1 0 20f
cen2 en2 0 20f
cen3 en3 0 20f
cen4 en4 0 20f
cen5 en5 0 20f
cen6 en6 0 20f
cen7 en7 0 20f
cen8 en8 0 20f
cen9 en9 0 20f
cen10 en10 0 20f
cen11 en11 0 20f
cen12 en12 0 20f
cen13 en13 0 20f
cen14 en14 0 20f

* reset released 2 ns before the first rising edge, and pulsed low from 77.5 to 78.5 ns and from 152.5 to 153.5 ns, after each load
vreset reset_b 0 pwl(0 0 2.95n 0 3.05n {vdd} 77.45n {vdd} 77.55n 0 78.45n 0 78.55n {vdd}
+ 152.45n {vdd} 152.55n 0 153.45n 0 153.55n {vdd})

* rising edges at 5 ns and every 5 ns after, each 0.1 ns long
vclk eclk 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 2.4n 5n)

* the code and then its complement, stage 0's bit first, each bit from 2.5 ns after the edge before the one that takes it
* 1 0 1 1 0 0 1 0 0 0 1 1 1 0 0  0 1 0 0 1 1 0 1 1 1 0 0 0 1 1
vsdi sdi 0 pwl(0 {vdd} 7.45n {vdd} 7.55n 0 12.45n 0 12.55n {vdd} 22.45n {vdd} 22.55n 0 32.45n 0
+ 32.55n {vdd} 37.45n {vdd} 37.55n 0 52.45n 0 52.55n {vdd} 67.45n {vdd} 67.55n 0 82.45n 0
+ 82.55n {vdd} 87.45n {vdd} 87.55n 0 97.45n 0 97.55n {vdd} 107.45n {vdd} 107.55n 0 112.45n 0
+ 112.55n {vdd} 127.45n {vdd} 127.55n 0 142.45n 0 142.55n {vdd})

* Gear's method and KLU, as in the chain's bench, where trapezoidal steps stop with "timestep too small"
.option klu method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=6
save v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10) v(en11) v(en12) v(en13) v(en14)
tran 10p 155n 0 100p
* sampled at 77, 79.5, 152, 154.5 ns by python -m figtox.registers.enablesbench errors, run after the deck
wrdata enables.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10) v(en11) v(en12) v(en13) v(en14)
.endc
.end
