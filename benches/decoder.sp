* decoder: the DDS front end clocked at 200 MHz after reset, with FCW = 21, 38 and 56
xdut clk reset_b fcw5 fcw4 fcw3 fcw2 fcw1 fcw0 sync sa14 sa13 sa12 sa11
+ sa10 sa9 sa8 sa7 sa6 sa5 sa4 sa3 sa2 sa1 sa0 sb14 sb13
+ sb12 sb11 sb10 sb9 sb8 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 vdd vss
+ figtox_dds_frontend
vsupply vdd 0 {vdd}
vground vss 0 0

* reset released 2 ns before the first rising edge
vreset reset_b 0 pwl(0 0 2.95n 0 3.05n {vdd})

* rising edges at 5 ns and every 5 ns after, each 0.1 ns long
vclk clk 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 2.4n 5n)

* FCW = 21, then 38 from 1 ns after clock 64 and 56 from 1 ns after clock 80
* it moves early in the period so that the adder has settled before the next edge, which is the first to use it
vfcw0 fcw0 0 pwl(0 {vdd} 320.95n {vdd} 321.05n 0)
vfcw1 fcw1 0 pwl(0 0 320.95n 0 321.05n {vdd} 400.95n {vdd} 401.05n 0)
vfcw2 fcw2 0 pwl(0 {vdd} 400.95n {vdd} 401.05n 0)
vfcw3 fcw3 0 pwl(0 0 400.95n 0 401.05n {vdd})
vfcw4 fcw4 0 pwl(0 {vdd} 320.95n {vdd} 321.05n 0 400.95n 0 401.05n {vdd})
vfcw5 fcw5 0 pwl(0 0 320.95n 0 321.05n {vdd})

* trapezoidal steps stall at the fast corner with "timestep too small" on the tie cell's HI net,
* so the deck integrates by Gear's method; KLU is the faster solver here
.option klu method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=6
tran 10p 485n 0 100p
* sampled 0.5 ns before each rising edge by python -m figtox.decoder, run after the deck
wrdata decoder.txt v(sa0) v(sa1) v(sa2) v(sa3) v(sa4) v(sa5) v(sa6) v(sa7) v(sa8) v(sa9) v(sa10) v(sa11) v(sa12) v(sa13) v(sa14) v(sb0) v(sb1) v(sb2) v(sb3) v(sb4) v(sb5) v(sb6) v(sb7) v(sb8) v(sb9) v(sb10) v(sb11) v(sb12) v(sb13) v(sb14) v(sync)
.endc
.end
