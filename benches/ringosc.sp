* ringosc: the ring oscillator held off with EN low, then enabled, and its divided output timed at OUT
xdut en reset_b out vdd vss figtox_ringosc
vsupply vdd 0 {vdd}
vground vss 0 0

* OUT on the pad pin of an analog pad, with the board's load, as the capture bench loads SOUT
cpad out 0 0.33p
cboard out 0 10p

* the divider is cleared until 2 ns and EN rises at 50 ns
* a ring that ran with EN low would raise OUT 8 of its periods after the reset, about 42 ns at the slow corner
vreset reset_b 0 pwl(0 0 1.95n 0 2.05n {vdd})
ven en 0 pwl(0 0 49.95n 0 50.05n {vdd})

* KLU, and 0.01 fF on every node so that trapezoidal steps do not stall at the fast corner
.option klu cshunt=1e-17

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=6
* 450 ns leaves three rising edges of OUT down to a divided frequency of about 6.3 MHz
tran 10p 450n 0 100p
* edges counted and timed by python -m figtox.ringosc.bench, run after the deck
wrdata ringosc.txt v(en) v(out)
.endc
.end
