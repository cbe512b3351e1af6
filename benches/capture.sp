* capture: a 31-bit word and its complement, each loaded into figtox_capture and shifted out at SOUT at 200 MHz
* written by python -m figtox.registers.capturebench deck; do not edit
xdut capture reset_b sclk d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18
+ d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sout vdd vss
+ figtox_capture
vsupply vdd 0 {vdd}
vground vss 0 0

* SOUT on the pad pin of an analog pad, with the board's load; the pad is its pin's capacitance
cpad sout 0 0.33p
cboard sout 0 10p

* reset released 2 ns before the first rising edge
vreset reset_b 0 pwl(0 0 2.95n 0 3.05n {vdd})

* rising edges at 5 ns and every 5 ns after, each 0.1 ns long
vclk sclk 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 2.4n 5n)

* CAPTURE high at edges 0 and 31, and D the word, then its complement from 1 ns after edge 30
vcapture capture 0 pwl(0 {vdd} 5.95n {vdd} 6.05n 0 155.95n 0 156.05n {vdd} 160.95n {vdd} 161.05n 0)
vd30 d30 0 pwl(0 {vdd} 155.95n {vdd} 156.05n 0)
vd29 d29 0 pwl(0 0 155.95n 0 156.05n {vdd})
vd28 d28 0 pwl(0 {vdd} 155.95n {vdd} 156.05n 0)
vd27 d27 0 pwl(0 0 155.95n 0 156.05n {vdd})
vd26 d26 0 pwl(0 0 155.95n 0 156.05n {vdd})
vd25 d25 0 pwl(0 {vdd} 155.95n {vdd} 156.05n 0)
vd24 d24 0 pwl(0 0 155.95n 0 156.05n {vdd})
vd23 d23 0 pwl(0 0 155.95n 0 156.05n {vdd})
vd22 d22 0 pwl(0 0 155.95n 0 156.05n {vdd})
vd21 d21 0 pwl(0 0 155.95n 0 156.05n {vdd})
vd20 d20 0 pwl(0 {vdd} 155.95n {vdd} 156.05n 0)
vd19 d19 0 pwl(0 0 155.95n 0 156.05n {vdd})
vd18 d18 0 pwl(0 {vdd} 155.95n {vdd} 156.05n 0)
vd17 d17 0 pwl(0 0 155.95n 0 156.05n {vdd})
vd16 d16 0 pwl(0 {vdd} 155.95n {vdd} 156.05n 0)
vd15 d15 0 pwl(0 {vdd} 155.95n {vdd} 156.05n 0)
vd14 d14 0 pwl(0 {vdd} 155.95n {vdd} 156.05n 0)
vd13 d13 0 pwl(0 0 155.95n 0 156.05n {vdd})
vd12 d12 0 pwl(0 {vdd} 155.95n {vdd} 156.05n 0)
vd11 d11 0 pwl(0 {vdd} 155.95n {vdd} 156.05n 0)
vd10 d10 0 pwl(0 0 155.95n 0 156.05n {vdd})
vd9 d9 0 pwl(0 0 155.95n 0 156.05n {vdd})
vd8 d8 0 pwl(0 0 155.95n 0 156.05n {vdd})
vd7 d7 0 pwl(0 {vdd} 155.95n {vdd} 156.05n 0)
vd6 d6 0 pwl(0 {vdd} 155.95n {vdd} 156.05n 0)
vd5 d5 0 pwl(0 {vdd} 155.95n {vdd} 156.05n 0)
vd4 d4 0 pwl(0 {vdd} 155.95n {vdd} 156.05n 0)
vd3 d3 0 pwl(0 {vdd} 155.95n {vdd} 156.05n 0)
vd2 d2 0 pwl(0 0 155.95n 0 156.05n {vdd})
vd1 d1 0 pwl(0 0 155.95n 0 156.05n {vdd})
vd0 d0 0 pwl(0 {vdd} 155.95n {vdd} 156.05n 0)

* Gear's method and KLU, as the chain's bench, whose trapezoidal steps stall on its extracted routed netlist
.option klu method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=6
save v(sout)
tran 10p 320n 0 100p
* read in its eye by python -m figtox.registers.capturebench read, run after the deck
wrdata capture.txt v(sout)
.endc
.end
